Loop logic bench: register writes on the FREF edge
==================================================

The first closed-loop bench with the register port ignored an FCW write of
19.8 and took an earlier, refused value as in range. The bench set the write
data in the same time step as the FREF edge, and Icarus evaluated the
register's always block before the continuous assignment of the range check,
so the check belonged to the previous data. The bench now drives the port
1.5 ns after the falling FREF edge, and every register test since reads the
value back.
