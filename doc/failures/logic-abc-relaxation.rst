Loop logic: ripple carries from ABC's area recovery
===================================================

After the pipeline was cut to about one adder a stage, make timing still
reported 25 ns at ss through a plain two-operand add of 27 bits (the
integrator plus the reference edge term), mapped as a chain of 20 maj3 cells.
The same add alone mapped to a prefix adder in 4.4 ns.

ABC's speed script maps with &nf at the best delay of the whole netlist and
recovers area on every other path up to that delay. The gain normaliser's
multiplies and term search, an 8-cycle path by design, set that delay at about
60 ns, so every single-cycle path was relaxed towards it. Sums of three or more
operands also went through Yosys's $macc mapping with a rippled final adder.

The synthesis script now maps the normaliser's logic in an ABC run of its own,
from its input captures to the next registers, and gives &nf a delay target
of 5 ns, half the period because ABC's delay model has no wire load. The RTL
writes its multi-operand sums as carry-save trees that end in one
two-operand add, which Yosys maps with Kogge-Stone carries.

With every module mapped apart, the same relaxation still acted inside a
module. The reference edge step, the sum of the edge gain product and the
filter's three-operand sums were each a two-operand add after at most one
carry-save level, yet took about 10 ns at ss, because ABC relaxed them to the
longest path of their module (the fraction products in phase_detect). The same
27-bit add, mapped alone, took 4.5 ns. A lower delay target for &nf (4 ns for
5 ns) changed neither the cell count nor the slack. These adds are now small
modules of their own in phase_detect.sv and loop_filter.sv, which ABC maps at
their own best delay.
