Loop logic: package constants in Icarus
=======================================

The word modes were first held in a package and imported into each module.
In Icarus 13 a comparison with an imported constant in a port connection
evaluated false for an equal value, and with an instance in the same module
an assignment that used the same constant did too, so the calibration never
started. An explicitly scoped name worked. The modes are now local
parameters of each module that needs them.
