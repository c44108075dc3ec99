model_retimer: retimer decision points and strobe delays for the loop model

* ============================================================================
*  model_retimer.sp       Retimer decisions for the loop model
* ============================================================================

* FREF runs at four CKV periods plus one ramp step, so each FREF edge lands
* one ramp step later against CKV, and the conversions cover one CKV period.
* Each FREF pulse is high for two CKV periods, long enough for both strobes.

.include model_setup.sp

.csparam stop_time = {first + conversions * fref_period}

* ----------------------------------------------------------------------------
*  Tank stand-in and clock buffer
* ----------------------------------------------------------------------------

* Each side is a parallel RLC tuned to the CKV period and driven by a sine
* current, so that CKV comes from the real clock buffer with its own duty
* and edges. 100 ohm a side settles the amplitude within about 3 ns.

.param amp   = 0.45
.param rtank = 100
.param ltank = 1.5n
.param ctank = {period**2 / (ltank * (2 * 3.14159265)**2)}

vtank  ctr    0      {vdd}
isp    ctr    tankp  sin(0  {amp / rtank} {1 / period} 0 0 0)
isn    ctr    tankn  sin(0 {-amp / rtank} {1 / period} 0 0 0)
rtp    tankp  ctr    {rtank}
rtn    tankn  ctr    {rtank}
ltp    tankp  ctr    {ltank}
ltn    tankn  ctr    {ltank}
ctp    tankp  ctr    {ctank}
ctn    tankn  ctr    {ctank}
xckv   tankp tankn ckv vdd 0 ckv_buf
cwckv  ckv    0      45f                                    $ TDC and div_out inputs with 20 fF of route

* ----------------------------------------------------------------------------
*  Supply and FREF
* ----------------------------------------------------------------------------

vsup   vdd    0      {vdd}

* FREF with 100 ps edges through a standard-cell buffer
vfs    fsrc   0      pulse(0 {vdd} {first} 100p 100p {2 * period} {fref_period})
xbf    fsrc   0 0 vdd vdd fref  sky130_fd_sc_hd__buf_4
cwfref fref   0      25f                                    $ TDC start input and route

* ----------------------------------------------------------------------------
*  Retimer and its loads
* ----------------------------------------------------------------------------

xret   fref ckv cap_rise cap_fall ckr vdd 0 retimer
ccr    cap_rise 0    38f                                    $ six capture clocks and 8 fF of route
ccf    cap_fall 0    38f                                    $ six capture clocks and 8 fF of route
cckr   ckr    0      50f                                    $ logic clock-tree input

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fref) v(ckv) v(cap_rise) v(cap_fall) v(ckr)
tran 10p $&stop_time
wrdata retimer.txt v(fref) v(ckv) v(cap_rise) v(cap_fall) v(ckr)
.endc

.end
