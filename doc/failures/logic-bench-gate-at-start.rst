Logic bench: a gate open from the first cycle stopped the bench
================================================================

In the CI sign-off of 32116f0 the fault sequencer_enable_reset (the output
enable left out of the sequencer's reset) was not caught. The reset test
printed logic.unknown_outputs = 1, but the bench then stopped with a Python
error, so row logic_reset got no value, and a run that stops is no catch.

In the two-state cocotb run the enable came out of reset high, so the gate
read open at the first cycle. The cold-start check took the cycles before the
gate's opening, found none, and formatted its miss from the largest phase
error over that empty span, which numpy cannot reduce.

The check now misses with its own reason when the gate opens within the lock
count of the start, and a test gives such a record. With the patch applied to
a copy, the bench ran to its end (28 cases, 11 misses, unknown_outputs 1,
174 CPU seconds), so row logic_reset fails with a value.
