div_out on a buffered CKV at the top of the range and at 1.9 GHz, into outstage

* ============================================================================
*  div_out.sp             Output divider at both ends of the range
* ============================================================================

.include ../spice/coil.sp
.include ../spice/dco.sp
.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp
.include ../spice/div_out.sp
.include ../spice/outstage.sp

* The first run measures the oscillator with every code at 0, the highest
* frequency that the PVT gear can reach at this corner and temperature,
* while the divider runs at 1.9 GHz. The second run powers the oscillator
* down and drives CKV at the frequency found. ngspice's .if breaks the kit's
* model parameters, so the oscillator stays in the deck.
.param oscillator = 1
.param fin        = 1.9e9
.param tedge      = 40p

* ----------------------------------------------------------------------------
*  Oscillator with every bank off
* ----------------------------------------------------------------------------

vosc   vosc   0      {vdd*oscillator}
xcoil  outp outn vosc coil
xdco   outp outn 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vosc 0 dco
xobuf  outp outn ockv vosc 0 ckv_buf
xodiv  outp outn ock2 vosc 0 div_cml
cock2  ock2   0      30f
cockv  ockv   0      60f
.ic v(outp)={oscillator*(vdd+0.05)} v(outn)={oscillator*(vdd-0.05)}

* ----------------------------------------------------------------------------
*  CKV through a standard-cell buffer
* ----------------------------------------------------------------------------

vsrc   vsrc   0      {vdd}
vckv   ckvin  0      pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
xbuf   ckvin 0 0 vsrc vsrc ckv  sky130_fd_sc_hd__buf_4
cckv   ckv    0      25f                                    $ retimer, tdc and wire on the CKV net

* ----------------------------------------------------------------------------
*  Divider, loaded by outstage with the gate open
* ----------------------------------------------------------------------------

vsup   vdiv   0      {vdd}
xdut   ckv clk1g vdiv 0 div_out

xout   clk1g vsrc clk_core vsrc 0 outstage
ccore  clk_core 0    0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach tag 1g9 top
  strcmp other $tag top
  if $other = 0
    if $settled = 0
      echo "the oscillator had not settled, so the clock runs at the top are left out"
      break
    end
    alterparam oscillator = 0
    alterparam fin = $f_top
    reset
    tran 1p 18n 6n 4p
  else
    tran 2.5p 20n 6n 2.5p

    * Highest frequency, from two windows of ten periods after 8 ns. A drift
    * under 0.1% moves a CKV half period by less than 0.3 ps, and a larger
    * one stops the bench.
    let tank = v(outp) - v(outn)
    meas tran osc1 when tank=0 rise=1  td=8n
    meas tran osc2 when tank=0 rise=11 td=8n
    meas tran osc3 when tank=0 rise=21 td=8n
    let f_early = 10/(osc2 - osc1)
    let f_late = 10/(osc3 - osc2)
    let drift_ppm = 1e6*abs(f_late - f_early)/f_late
    let f_top_ghz = 1e-9*f_late
    echo "f_top_ghz = $&f_top_ghz"
    echo "top_drift_ppm = $&drift_ppm"
    set f_top = "$&f_late"
    set settled = 1
    if drift_ppm > 1000
      set settled = 0
    end
  end

  let clock_in = v(ckv)
  let clock_out = v(clk1g)
  let core = v(clk_core)
  let supply = v(vsrc)
  wrdata clock_{$tag}.txt clock_in clock_out core supply

  * CKV rising edge to each clk1g edge
  let vhalf = supply[0]/2
  meas tran tck1  when v(clk1g)=$&vhalf rise=2
  meas tran thigh when v(clk1g)=$&vhalf fall=1 td=$&tck1
  meas tran tin1  when v(ckv)=$&vhalf rise=1
  meas tran tin2  when v(ckv)=$&vhalf rise=11
  let period = (tin2 - tin1)/10
  let tsearch = tck1 - period
  meas tran tzr when v(ckv)=$&vhalf rise=1 td=$&tsearch
  let tsearch = thigh - period
  meas tran tzf when v(ckv)=$&vhalf rise=1 td=$&tsearch
  let delay_rise_ps = 1e12*(tck1 - tzr)
  let delay_fall_ps = 1e12*(thigh - tzf)

  meas tran isup avg i(vsup)
  let power_mw = -1e3*isup*supply[0]
  echo "delay_rise_ps_$tag = $&delay_rise_ps"
  echo "delay_fall_ps_$tag = $&delay_fall_ps"
  echo "power_mw_$tag = $&power_mw"
end
.endc
.end
