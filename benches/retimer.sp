retimer: strobe delays and first-stage resolution into the counter

* ============================================================================
*  retimer.sp             Retimer testbench with counter load
* ============================================================================

.include ../spice/retimer.sp
.include ../spice/counter.sp

.csparam supply={vdd}

* ----------------------------------------------------------------------------
*  Supply and clocks
* ----------------------------------------------------------------------------

vsup   vdd  0  {vdd}
vss    vss  0  0

* CKV rises at 0.25 ns + k * 0.5 ns at the source. The clkbuf_16 stands in
* for the output stage of ckv_buf, which is as strong.
vckv   ckv_src  0  pulse(0 {vdd} 0.23n 40p 40p 210p 500p)
xbckv  ckv_src vss vss vdd vdd ckv_pre sky130_fd_sc_hd__buf_4
xdckv  ckv_pre vss vss vdd vdd ckv sky130_fd_sc_hd__clkbuf_16
cwckv  ckv vss 30f                                          $ tdc and div_out inputs with 20 fF of route

* CKV2 edges on the CKV rising edges
vck2   ck2_src  0  pulse(0 {vdd} 0.23n 40p 40p 460p 1n)
xbck2  ck2_src vss vss vdd vdd ckv2 sky130_fd_sc_hd__buf_4
cwck2  ckv2 vss 10f                                         $ route from the divider

* FREF with 100 ps edges, its two rising edges at unlike CKV phases
vfref  fref_src  0  pulse(0 {vdd} 1.1n 100p 100p 4.965n 10.13n)
xbfref fref_src vss vss vdd vdd fref sky130_fd_sc_hd__buf_4
cwfref fref vss 20f                                         $ tdc start input and route

* ----------------------------------------------------------------------------
*  Retimer into the counter and the logic clock tree
* ----------------------------------------------------------------------------

xdut   fref ckv cap_rise cap_fall ckr vdd vss retimer
xcnt   ckv2 ckv2 cap_rise cap_fall r5 r4 r3 r2 r1 r0 f5 f4 f3 f2 f1 f0 ckv32 vdd vss counter
cwcr   cap_rise vss 8f                                      $ route to the counter
cwcf   cap_fall vss 8f                                      $ route to the counter
cckr   ckr vss 50f                                          $ logic clock-tree input

* standard-cell inputs with their wire
cr5    r5     vss    5f
cr4    r4     vss    5f
cr3    r3     vss    5f
cr2    r2     vss    5f
cr1    r1     vss    5f
cr0    r0     vss    5f
cf5    f5     vss    5f
cf4    f4     vss    5f
cf3    f3     vss    5f
cf2    f2     vss    5f
cf1    f1     vss    5f
cf0    f0     vss    5f
cw32   ckv32  vss    5f

.control
set num_threads=1
let half = $&supply / 2

* ----------------------------------------------------------------------------
*  Strobe delays from the CKV falling edge that launches them
* ----------------------------------------------------------------------------

save v(ckv) v(cap_rise) v(cap_fall) v(ckr)
tran 1p 22n 0 10p
meas tran ckv_fall_first when v(ckv)=$&half fall=1
let worst_rise = 0
let worst_fall = 0
let worst_ckr = 0
foreach edge 1 2
  meas tran t_rise when v(cap_rise)=$&half rise=$edge
  meas tran t_fall when v(cap_fall)=$&half rise=$edge
  meas tran t_ckr when v(ckr)=$&half rise=$edge
  let launch = ckv_fall_first + 500p * floor((t_rise - ckv_fall_first) / 500p)
  let worst_rise = max(worst_rise, t_rise - launch)
  let launch = ckv_fall_first + 500p * floor((t_ckr - ckv_fall_first) / 500p)
  let worst_ckr = max(worst_ckr, t_ckr - launch)
  let launch = ckv_fall_first + 500p * floor((t_fall - ckv_fall_first) / 500p)
  let worst_fall = max(worst_fall, t_fall - launch)
end

* Two FREF periods give two rising edges on each strobe. Edges before the
* first FREF edge are power-up settling and are not counted.
let extra = -6
foreach strobe cap_rise cap_fall ckr
  let above = v($strobe) gt half
  let rises = (above[1, length(above) - 1] gt above[0, length(above) - 2]) * (time[1, length(time) - 1] gt 1.2n)
  let extra = extra + mean(rises) * length(rises)
end

let value = worst_rise * 1e12
set cap_rise_ps = "$&value"
let value = worst_fall * 1e12
set cap_fall_ps = "$&value"
let value = worst_ckr * 1e12
set ckr_ps = "$&value"
set extra_edges = "$&extra"
destroy all

* ----------------------------------------------------------------------------
*  First-stage resolution near the decision point
* ----------------------------------------------------------------------------

* The FREF delay is bisected to each first stage's decision point with the
* counter clock stopped. The last mid-supply crossing of the first stage's
* output is then taken 1 ps and 10 fs from that point, which gives the
* regeneration time constant and the window of FREF arrivals that resolve
* later than half a period (R) or one period (F). A window under 20 fs is
* printed as 0.02 ps.
alter @vck2[pulse] = [ 0 0 0 40p 40p 460p 1n ]
delete all
save v(ckv) v(xdut.sr) v(xdut.sf)
foreach stage 1 2
  if $stage eq 1
    let sample = 0.25n
    let stop = 0.87n
    let budget = 250p
    set node = xdut.sr
    set ckvcross = 1
  else
    let sample = 0.5n
    let stop = 1.22n
    let budget = 500p
    set node = xdut.sf
    set ckvcross = 2
  end
  let early = sample - 0.2n
  let late = sample + 0.05n
  let step = 0
  while step < 18
    let delay = (early + late) / 2
    alter @vfref[pulse] = [ 0 $&supply $&delay 100p 100p 4.9n 10n ]
    tran 0.1p $&stop 0 5p
    if v($node)[length(time) - 1] gt half
      let early = delay
    else
      let late = delay
    end
    destroy all
    let step = step + 1
  end
  let edge = (early + late) / 2
  let far = 0
  let near = 0
  foreach offset -1p 1p -10f 10f
    let delay = edge + $offset
    alter @vfref[pulse] = [ 0 $&supply $&delay 100p 100p 4.9n 10n ]
    tran 0.1p $&stop 0 5p
    meas tran t_clock when v(ckv)=$&half cross=$ckvcross
    let high = (v($node) gt half) * (time gt t_clock)
    let low = (v($node) lt half) * (time gt t_clock)
    if v($node)[length(time) - 1] gt half
      let settle = vecmax(low * time) - t_clock
    else
      let settle = vecmax(high * time) - t_clock
    end
    if abs($offset) gt 0.5p
      let far = max(far, settle)
    else
      let near = max(near, settle)
    end
    destroy all
  end
  let tau = (near - far) / log(100)
  let window = 20f
  if near gt budget
    let window = 2 * 1p * exp((far - budget) / tau)
  end
  let far_ps = far * 1e12
  let near_ps = near * 1e12
  let tau_ps = tau * 1e12
  let window_ps = window * 1e12
  if $stage eq 1
    set r_far = "$&far_ps"
    set r_near = "$&near_ps"
    set r_tau = "$&tau_ps"
    set r_window = "$&window_ps"
  else
    set f_far = "$&far_ps"
    set f_near = "$&near_ps"
    set f_tau = "$&tau_ps"
    set f_window = "$&window_ps"
  end
end

echo "cap_rise_delay_ps = $cap_rise_ps"
echo "cap_fall_delay_ps = $cap_fall_ps"
echo "ckr_delay_ps = $ckr_ps"
echo "strobe_extra_edges = $extra_edges"
echo "r_resolve_1ps_ps = $r_far"
echo "r_resolve_10fs_ps = $r_near"
echo "r_tau_ps = $r_tau"
echo "r_window_ps = $r_window"
echo "f_resolve_1ps_ps = $f_far"
echo "f_resolve_10fs_ps = $f_near"
echo "f_tau_ps = $f_tau"
echo "f_window_ps = $f_window"
.endc
.end
