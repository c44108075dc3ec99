Loop logic: plusargs in a d_cosim model line
============================================

ngspice's netlist parser reads a string such as "+log=build/x.log" inside the
sim_args list of a d_cosim model as a parameter assignment and stops with
"Expression err". Numeric values such as "+fcw=20.25" pass. The cosim wrapper
accepts +log:FILE as well as +log=FILE, and the decks use the colon form.
