model_counter: count settling after the CKV2 edges for the loop model

* ============================================================================
*  model_counter.sp       Counter settling for the loop model
* ============================================================================

* CKV2 runs at half the CKV rate for 34 periods, so every count bit toggles
* and bit 4 carries once. The strobes are held low, as between captures.

.include model_setup.sp

.csparam stop_time = {first + 34 * 2 * period}

* ----------------------------------------------------------------------------
*  Supply and clocks
* ----------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vck2   k2src  0      pulse(0 {vdd} {first} 40p 40p {period - 40p} {2 * period})
xbk2   k2src  0 0 vdd vdd ckv2  sky130_fd_sc_hd__buf_4
cwck2  ckv2   0      10f                                    $ route from the divider
vcap   strobe 0      0

* ----------------------------------------------------------------------------
*  Counter and its loads
* ----------------------------------------------------------------------------

xcnt   ckv2 ckv2 strobe strobe r5 r4 r3 r2 r1 r0 f5 f4 f3 f2 f1 f0 ckv32 vdd 0 counter
cr5    r5     0      5f                                     $ standard-cell input and wire
cr4    r4     0      5f
cr3    r3     0      5f
cr2    r2     0      5f
cr1    r1     0      5f
cr0    r0     0      5f
cf5    f5     0      5f
cf4    f4     0      5f
cf3    f3     0      5f
cf2    f2     0      5f
cf1    f1     0      5f
cf0    f0     0      5f
cw32   ckv32  0      5f

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckv2) v(xcnt.cnt0) v(xcnt.cnt1) v(xcnt.cnt2) v(xcnt.cnt3) v(xcnt.cnt4)
tran 10p $&stop_time
wrdata counter.txt v(ckv2) v(xcnt.cnt0) v(xcnt.cnt1) v(xcnt.cnt2) v(xcnt.cnt3) v(xcnt.cnt4)
.endc

.end
