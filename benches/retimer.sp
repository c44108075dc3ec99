retimer: strobe timing at the top of the range and at 1.9 GHz, and first-stage resolution

* ============================================================================
*  retimer.sp             Retimer testbench with counter load
* ============================================================================

.include ../spice/ckv_buf.sp
.include ../spice/retimer.sp
.include ../spice/counter.sp

.csparam rail={vdd}

* benches/top_bench.py sets f_top and amp_top, the oscillator's frequency
* and swing on each side with every code at 0 at this corner and
* temperature, the highest frequency that the PVT gear can reach. The clocks
* run at 1.9 GHz with the smallest swing that the oscillator gives (0.35 V),
* and then at f_top with the oscillator's own swing.
.csparam top_hz   = {f_top}
.csparam top_amp  = {amp_top}
.param fin        = 1.9e9

* FREF steps a quarter of a CKV period against CKV at each edge, so its
* first four edges meet CKV at four phases. It is high for about 5 ns, as
* at 100 MHz, because the strobe stages hold their outputs dynamically.
.param fref_period = {20.25/fin}
.param fref_start  = 4n
.csparam stop_time = {fref_start + 4*fref_period + 2n}

* ----------------------------------------------------------------------------
*  Supply and clocks
* ----------------------------------------------------------------------------

vsup   vdd  0  {vdd}
vss    vss  0  0

* CKV comes from ckv_buf, driven from each side of the tank by a sine of the
* oscillator's swing through the tank's parallel resistance at resonance
* (190 ohm a side, 3 nH, Q 10). Standard-cell buffers in its place moved
* the CKV duty to 57 to 77% at 2.1 GHz.
.param amp        = 0.35
.param rtank      = 190
vtkp   tkp    0      sin({vdd}  {amp} {fin} 0 0 0)
vtkn   tkn    0      sin({vdd} {-amp} {fin} 0 0 0)
rtkp   tkp    tankp  {rtank}
rtkn   tkn    tankn  {rtank}
xckv   tankp tankn ckv vdd vss ckv_buf
cwckv  ckv vss 30f                                          $ tdc and div_out inputs with 20 fF of route

* CKV2 edges on the CKV rising edges
vck2   ck2_src  0  pulse(0 {vdd} 0.23n 40p 40p {1/fin-40p} {2/fin})
xbck2  ck2_src vss vss vdd vdd ckv2 sky130_fd_sc_hd__buf_4
cwck2  ckv2 vss 10f                                         $ route from the divider

* FREF with 100 ps edges
vfref  fref_src  0  pulse(0 {vdd} {fref_start} 100p 100p {fref_period/2} {fref_period})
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
set wr_singlescale
set wr_vecnames
let half = $&rail / 2

* ----------------------------------------------------------------------------
*  Strobes from four FREF phases
* ----------------------------------------------------------------------------

foreach tag 1g9 top
  strcmp other $tag top
  if $other = 0
    alterparam fin = $&top_hz
    alterparam amp = $&top_amp
    reset
  end
  delete all
  save v(ckv) v(xdut.ckvb) v(xdut.ckvd) v(fref) v(xdut.sr) v(xdut.yf) v(cap_rise) v(cap_fall) v(ckr) v(vdd)
  tran 1p $&stop_time 3n 10p
  let ckvb = v(xdut.ckvb)
  let ckvd = v(xdut.ckvd)
  let sr = v(xdut.sr)
  let yf = v(xdut.yf)
  let supply = v(vdd)
  wrdata retimer_{$tag}.txt v(ckv) ckvb ckvd v(fref) sr yf v(cap_rise) v(cap_fall) v(ckr) supply
end

* ----------------------------------------------------------------------------
*  First-stage resolution near the decision point, at the top
* ----------------------------------------------------------------------------

* The FREF delay is bisected to each first stage's decision point, near the
* first CKV rising (R) or falling (F) edge after 1 ns, with the counter
* clock stopped. FREF reaches the retimer 120 to 250 ps after its source
* and must arrive about 80 ps before the CKV edge, so the search spans
* 0.5 ns before that edge to 50 ps after it. The last mid-supply crossing of the first stage's
* output is then taken 1 ps and 10 fs from that point, which gives the
* regeneration time constant and the window of FREF arrivals that resolve
* later than half a period (R) or one period (F). A window under 20 fs is
* printed as 0.02 ps. Each run stops 50 ps after the next edge of its clock,
* before a missed FREF edge taken one period later could reach the node.
* When the R stage has not decided by the CKV falling edge, its slave
* decides there, just as the strobe stage opens, so the largest CKR
* excursion after a missed FREF edge is printed too.
destroy all
alter @vck2[pulse] = [ 0 0 0 40p 40p 460p 1n ]
delete all
save v(ckv)
tran 1p 2.5n 0 5p
meas tran ckv_rise when v(ckv)=$&half rise=1 td=1n
meas tran ckv_fall when v(ckv)=$&half fall=1 td=ckv_rise
set ckv_rise = "$&ckv_rise"
set ckv_fall = "$&ckv_fall"
destroy all

save v(ckv) v(xdut.sr) v(xdut.sf) v(ckr)
let glitch = 0
foreach stage 1 2
  if $stage eq 1
    let sample = $ckv_rise
    let budget = 0.5 / top_hz
    set node = xdut.sr
    set ckvedge = rise
  else
    let sample = $ckv_fall
    let budget = 1 / top_hz
    set node = xdut.sf
    set ckvedge = fall
  end
  let stop = sample + 1 / top_hz + 50p
  let early = sample - 0.5n
  let late = sample + 0.05n
  let step = 0
  while step < 18
    let delay = (early + late) / 2
    alter @vfref[pulse] = [ 0 $&rail $&delay 100p 100p 4.9n 10n ]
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
    alter @vfref[pulse] = [ 0 $&rail $&delay 100p 100p 4.9n 10n ]
    tran 0.1p $&stop 0 5p
    let search = sample - 0.1n
    meas tran t_clock when v(ckv)=$&half $ckvedge=1 td=$&search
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

    * CKR must stay low after an R decision that missed FREF
    if $stage eq 1
      if v($node)[length(time) - 1] lt half
        meas tran ckr_peak max v(ckr) from=$&t_clock
        let glitch = max(glitch, ckr_peak)
      end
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
  let margin_ps = (budget - far) * 1e12
  if $stage eq 1
    echo "r_resolve_1ps_ps = $&far_ps"
    echo "r_resolve_10fs_ps = $&near_ps"
    echo "r_tau_ps = $&tau_ps"
    echo "r_window_ps = $&window_ps"
    echo "r_resolve_margin_ps = $&margin_ps"
    echo "r_ckr_glitch_v = $&glitch"
  else
    echo "f_resolve_1ps_ps = $&far_ps"
    echo "f_resolve_10fs_ps = $&near_ps"
    echo "f_tau_ps = $&tau_ps"
    echo "f_window_ps = $&window_ps"
    echo "f_resolve_margin_ps = $&margin_ps"
  end
end
.endc
.end
