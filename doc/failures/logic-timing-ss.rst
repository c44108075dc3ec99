Loop logic: four times the CKR period at ss
===========================================

The first synthesis of the loop logic with a script that the project keeps
(make timing, Kogge-Stone carries, the stock flow's ABC speed script,
sky130_fd_sc_hd ss_100C_1v60, OpenSTA with a 5 % derate and a met1 wire load,
no placement) gives 45.1 ns from the TDC reciprocal register to the
modulator's output register against the 10 ns CKR period, a slack of
-35.3 ns. The half-cycle path from the falling-edge capture through the
bubble filter and the edge search to the high and low times takes 16.2 ns
against 5 ns (slack -11.5 ns). A global placement of the same netlist with
the flow's RC figures gives -32.2 ns and -11.6 ns.

The cause is the pipeline of the first RTL, which puts the fraction multiply,
the phase error, the normaliser multiply, the integrator with its limits and
the modulator into one cycle. With the submodules kept apart, that chain
spends 13.7 ns in the TDC decoder (the 8 by 20 bit fraction multiply), 11.0 ns
in the phase detector, 20.1 ns in the loop filter and 11.9 ns in the
modulator. Each is over a cycle by itself, so the four-cycle pipeline of the
repair plan, which places the edge search in one stage, fraction and phase
error in the next and filter with modulator in the last, does not close
either.

The fix is a deeper pipeline and shorter recurrences, to be made in the RTL
and checked with make timing. The integrator's own loop (integrator, window,
saturation and limits) takes up to 16.5 ns in an OpenSTA query from and to
the integrator registers of the --keep netlist, where ABC mapped it within the
filter's 20 ns. A register cannot cut that loop
without changing it, so it must be restructured rather than pipelined.

Closure
-------

The pipeline of branch logic cut the chain to about one adder a stage, with a
proportional latency of 4 and an integral latency of 9 reference cycles.
make timing at commit 6e7d342 then left -1.909 ns at ss in two paths of the
phase detector: the 26-bit sum of the two fraction products (11.69 ns) and
the restart edge, a 28-bit subtraction of the committed restart constant from
the restart word's rise (11.31 ns). Both were mapped as ripple chains.

The changes that closed setup keep every latency of the loop:

- the fraction sum is split at bit 11 of the phase error with its carry
  registered, and the carry and the whole periods are added in the next
  stage, where only an 11-bit add was before;
- the normaliser commits the restart constant negated, and with one period
  added, so that the restart word's edge and its wrapped value are 12-bit
  adds on the rise and the wrap is a choice between registers;
- the gear and phase_error outputs come straight from registers, since the
  decode and the valid gating after them left them late for the 2 ns output
  budget;
- the modulator compares its integer with each cell index beside the
  fraction sum, so that the sum only picks the thermometer;
- the reference edge step, the sums of the edge gain, the fraction products
  and the filter's three-operand sums are modules of their own, so that ABC
  maps them for speed (logic-abc-relaxation.rst).

make timing at commit 3b17bdf gives 0.001 ns of setup slack at ss on the
loop clock, 2.252 ns on FREF, 10.506 ns on CKV/32 and 0.277 ns of hold, with
no path between the two CKR edges (flow/README.rst). The unit benches (make
tb) print the same figures as before. The split sum was compared with the
former expression over 2 million random operands, and the modulator's
thermometer with the former one over every integer and carry.
