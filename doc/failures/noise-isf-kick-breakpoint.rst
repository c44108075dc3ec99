Noise: ISF kick stops the transient at ff
=========================================

The joined model bench at ff stopped in the ISF deck at 11.44 ns with
"Timestep too small; timestep = 3.125e-24", exactly at the first breakpoint
of the second kick, a 10 ps triangle of current into outn. The same deck ran
at tt and ss, with and without KLU, and without div_out. Moving that one kick
0.1 ps later, or a relative tolerance of 1e-4, let the run through, so the
cause is numerical: the step that ngspice took towards the kick's breakpoint
left it a remainder it could not take. The tighter tolerance cost about a
quarter more time a step.

The kicks are now Gaussian pulses of current (2.5 ps sigma) from B sources,
which set no breakpoints, so the step control resolves them from their
shape. The trapezoidal rule integrates such a pulse at 2.5 ps steps to its
charge within a part in a million, and each kick keeps its charge and its
moment.
