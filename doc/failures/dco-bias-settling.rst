dco: bank bias moved by the switching charge
============================================

vb first came from a follower that carried 56 uA. Every switch that turns on
or off pushes charge onto its nodes, and at an unbalanced code change the
net charge moves vb. The follower then has to recharge the node capacitance
of the whole bank, about 10 pF, through its own transconductance. After the
large code changes of the dco bench vb moved by up to 50 mV and took about
10 ns to return, and at PVT 16 the frequency still moved by 170 kHz in the
last 1.5 ns of an 8 ns hold. The reference vr of the follower, 87 kOhm with
0.5 pF, picked up a tenth of each vb kick through the follower's gate and
took 44 ns to recover.

The follower now carries 170 uA (about 3 mS), vr comes from 43 kOhm with
2 pF, and the bias resistors are 20 kOhm a PVT unit and 40 kOhm an
acquisition unit, for node time constants of 1.5 and 0.9 ns. The bench
measures the top of every band first, so that the two codes of a pair
follow each other instead of straddling a full bank toggle. The
acquisition holds now drift by under 10 kHz in their last 1.5 ns, except
after the jumps of 15 and 30 units, which are held 9 and 10 ns.
