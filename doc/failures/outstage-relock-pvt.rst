outstage bench: the FCW relock from 19.5 to 20.5 leaves the banks at their ends
================================================================================

The outstage bench at tt (run of branch outlogic, schematic, dwells of 12
and 24 cycles, gain calibration off) locked at FCW 19.5 with PVT code 17 and
acquisition code 28. The FCW write to 20.5 was taken 2.01 us into the run,
and the PVT gear then moved the code from 17 to 10, 9, 8, 7, 5 and 4 on six
successive words, while those words grew by one period a cycle (6.0 to 11.2
periods, 2^-10 units 6158 to 11438). That growth is the whole 100 MHz step,
so every one of the six words was measured before the first new code had
reached the oscillator. The code follows the word at about 1.1 codes a
period, so it ran about 3.5 codes past the 7 to 8 that 2.05 GHz needs, and
CKV rose to 2.085 GHz. The logic logged no further PVT word before the
dwell ended, so the code stayed at 4.

The acquisition gear then drove its code from 32 to 63, the end of the
bank, which brought CKV down to 2.055 GHz. Tracking took over with the
acquisition bank at its end and ran its own bank to 16 cells, and CKV stayed
4 to 5 MHz above the target to the end of the run at 2.95 us, with the
phase error growing. The first lock from reset, at 19.5, moved the PVT code
by one and the acquisition code by four, and showed no such overshoot.

The core clock itself stayed whole. Its shortest high and low times,
0.480 and 0.478 ns, fall while CKV is at 2.085 GHz, and no runt was seen.

The cause is not yet settled. The words lag the codes by about five
reference cycles, so a proportional PVT gear at its gain moves the code
too far on a step of a whole 100 MHz, and why no valid PVT word followed the
sixth is open. With the design's dwell of 64 cycles the PVT gear may
recover before the handoff. That run (about 10 CPU minutes more at tt) and
a check of the PVT gain against the loop latency in the model are the next
steps. The acquisition bank cannot take up 3.5 PVT codes (about 35 MHz), so
a PVT overshoot of this size breaks the relock whatever the later gears do.
