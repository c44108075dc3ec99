TDC decoder: a share measured from a stale time
===============================================

Once the divider ran only when an average moved, the decoder bench's standing
phase with only one of the high and low times visible left the period 1.8
steps off. A flag that both times had been seen stayed set from the walking
phase before, so the divider measured the high time's share from a fresh high
time and a low time that no longer moved, and the rebuild used that share.

Each time now has an age, the words since it was last seen, and a share is
measured only while both are younger than 16 words. A time older than that is
rebuilt from the other. The bench follows a period drifting by 4 steps within
one step with either time alone.
