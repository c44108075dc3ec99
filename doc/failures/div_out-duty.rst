div_out: clk1g duty from the TSPC output stage
==============================================

The TSPC flop's output falls in one step, through the clocked NMOS stack as
soon as CKV rises, but rises in two, after the precharged node has been
discharged. With equal stacks clk1g left CKV 86 ps after one edge and 114 ps
after the other, a duty of 53.5% at tt, which takes 28 ps from the low time
of the core clock.

The output stack was narrowed to 1.4 um and the buffer's pull-down widened
to 2 um. The duty is now 49.3 to 50.3% at every corner with 1.9 and 2.3 GHz
on CKV. Note that the balance depends on the load of outstage's clock input.
