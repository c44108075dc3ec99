Watchdog: an outage flagged at reset
====================================

The watchdog bench flagged one outage after reset, with the reference
running. The CKR toggle starts to flip only two reference edges after the
loop's reset ends, and its synchroniser adds two CKV/32 samples, so the
watchdog saw four equal samples before the first flip. It now arms at the
first flip after reset, and the bench runs 6000 reference periods over the
whole CKV/32 range without a flag.
