Behavioural blocks: XSPICE gate details
=======================================

The counter stand-in first used a one-input d_and for the carry of bit 1, and
ngspice rejected it with "Too few ports". That carry is now the count bit
itself. A d_dff's output delay is its clk_delay plus its rise or fall delay, so
the stand-ins set the clock delay to the intended value and the edge delays to
1 ps. Routing the 88 TDC outputs through a digital-to-analog and an
analog-to-digital bridge each makes the whole-loop run 2.5 times slower than
leaving them digital, but keeps every stand-in port analog like its transistor
block.
