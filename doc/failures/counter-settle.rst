counter: count bits settled too late behind a clock inverter
=============================================================

The first counter clocked positive-edge TSPC flops from a local inverter on
clk, so that it could count on the falling CKV2 edge, and buffered each bit
with an inverter. The bits settled 239 ps after the CKV2 edge at tt. The
inverter driving five flop clocks, the flop's two stages and the output
inverter each cost 50 to 100 ps. The counter now advances on the rising CKV2
edge with the flops on clk directly, the count bits are the flops' own output
nodes, and the precharged and output stacks use lvt devices. Word bit 0 is
the complement of lsb, so the word still counts CKV rising edges. The worst
settle time is 89 ps at tt and 118 ps at ss, against CKV2 from a buf_4.
