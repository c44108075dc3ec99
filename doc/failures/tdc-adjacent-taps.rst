TDC: adjacent taps as a complementary pair gave alternating errors
==================================================================

One version built the CKV line from single inverters and compared each tap
with the next one, which is its complement one inverter later. The two
waveforms cross near 1.2 V on one row and near 0.6 V on the next, because the
output of each inverter lags its input. The NMOS sense stage is slow at the low
crossing, so alternate rows sampled later and the code showed bubbles next to
every CKV edge.

The CKV line is now two inverter chains driven in antiphase and coupled tap by
tap with small inverters. Both members of a pair switch together and cross at
mid-supply on every row.
