counter: counts and captures behind the real clock path, at the top of the range and at 1.9 GHz

* ============================================================================
*  counter.sp             Counter testbench at both ends of the range
* ============================================================================

.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp
.include ../spice/retimer.sp
.include ../spice/counter.sp

* benches/top_bench.py sets f_top and amp_top, the oscillator's frequency
* and swing on each side with every code at 0 at this corner and
* temperature, the highest frequency that the PVT gear can reach. The clock
* path runs from a sine tank at 1.9 GHz with the smallest swing that the
* oscillator gives, and then at f_top with the oscillator's own swing.
.csparam top_hz   = {f_top}
.csparam top_amp  = {amp_top}
.param amp        = 0.35
.param fin        = 1.9e9
.param rtank      = 190
.param ltank      = 1.5n
.param ctank      = {1/(ltank*(2*3.14159265*fin)**2)}

* FREF steps a quarter of a CKV period against CKV at each edge, so its
* first four edges meet CKV at four phases. 20 periods hold each captured
* word for about a reference period.
.param fref_period = {20.25/fin}
.param fref_start  = 10n
.csparam stop_time = {fref_start + 4*fref_period + 2n}

* ----------------------------------------------------------------------------
*  Sine tank
* ----------------------------------------------------------------------------

* Each side is a parallel RLC tuned to the input frequency and driven by a
* sine current. 190 ohm is the tank's parallel resistance per side at
* resonance (3 nH, Q 10). 0.35 V peak is the smallest swing that the
* oscillator gives.
vdd    vdd    0      {vdd}
isp    vdd    tankp  sin(0  {amp/rtank} {fin} 0 0 0)
isn    vdd    tankn  sin(0 {-amp/rtank} {fin} 0 0 0)
rtp    tankp  vdd    {rtank}
rtn    tankn  vdd    {rtank}
ltp    tankp  vdd    {ltank}
ltn    tankn  vdd    {ltank}
ctp    tankp  vdd    {ctank}
ctn    tankn  vdd    {ctank}

* ----------------------------------------------------------------------------
*  Clock path, retimer and counter
* ----------------------------------------------------------------------------

xckv   tankp tankn ckv  vdd 0 ckv_buf
xdiv   tankp tankn ckv2 vdd 0 div_cml
cwckv  ckv    0      45f                                    $ tdc and div_out inputs with 20 fF of route
cwck2  ckv2   0      5f                                     $ route to the counter

* FREF with 100 ps edges through a standard-cell buffer
vfs    fsrc   0      pulse(0 {vdd} {fref_start} 100p 100p {fref_period/2} {fref_period})
xbf    fsrc   0 0 vdd vdd fref sky130_fd_sc_hd__buf_4
cwfref fref   0      20f                                    $ tdc start input and route

xret   fref ckv cap_rise cap_fall ckr vdd 0 retimer
cwcr   cap_rise 0    8f                                     $ route to the counter
cwcf   cap_fall 0    8f                                     $ route to the counter
cckr   ckr    0      50f                                    $ logic clock-tree input

xcnt   ckv2 ckv2 cap_rise cap_fall r5 r4 r3 r2 r1 r0 f5 f4 f3 f2 f1 f0 ckv32 vdd 0 counter

* standard-cell inputs with their wire
cr5    r5     0      5f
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
*  Clock runs
* ----------------------------------------------------------------------------

foreach tag 1g9 top
  strcmp other $tag top
  if $other = 0
    alterparam fin = $&top_hz
    alterparam amp = $&top_amp
    reset
  end
  delete all
  save v(ckv) v(xret.ckvb) v(xret.ckvd) v(fref) v(cap_rise) v(cap_fall) v(ckv32) v(vdd)
  + v(xcnt.lsbn) v(xcnt.cnt0) v(xcnt.cnt1) v(xcnt.cnt2) v(xcnt.cnt3) v(xcnt.cnt4)
  + v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5)
  tran 1p $&stop_time 9n 10p
  let ckvb = v(xret.ckvb)
  let ckvd = v(xret.ckvd)
  let bit0 = v(xcnt.lsbn)
  let bit1 = v(xcnt.cnt0)
  let bit2 = v(xcnt.cnt1)
  let bit3 = v(xcnt.cnt2)
  let bit4 = v(xcnt.cnt3)
  let bit5 = v(xcnt.cnt4)
  let supply = v(vdd)
  wrdata counter_{$tag}.txt v(ckv) ckvb ckvd v(fref) v(cap_rise) v(cap_fall) v(ckv32)
  + bit0 bit1 bit2 bit3 bit4 bit5 v(r0) v(r1) v(r2) v(r3) v(r4) v(r5)
  + v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) supply
end
.endc
.end
