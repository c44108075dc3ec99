Loop logic: hold at the register file after clock gating
========================================================

Clock gating by enable in the synthesis script (Yosys clockgate with
sky130_fd_sc_hd__dlclkp_1 for every enable shared by at least 8 flip-flops)
gave a hold slack of -0.063 ns at ss from reg_write_data to the register
file's flip-flops. With a gated clock the write data reaches D with no cell
between, and the port's 0.2 ns minimum input delay does not cover the 0.3 ns
by which the early FREF latency precedes the late one.

The register file is left ungated, so that its enable multiplexers stay in
front of the flip-flops. It holds about 290 flip-flops that are idle in
tracking, which is about 1 mW at tt. The flow's hold repair after clock tree
synthesis could buffer these inputs instead, and gate the register file too.
