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
