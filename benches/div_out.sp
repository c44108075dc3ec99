div_out on a buffered CKV at the top of the range and at 1.9 GHz, into outstage

* ============================================================================
*  div_out.sp             Output divider at both ends of the range
* ============================================================================

.include ../spice/div_out.sp
.include ../spice/outstage.sp

* benches/top_bench.py sets f_top, the oscillator's frequency with every
* code at 0 at this corner and temperature, the highest that the PVT gear
* can reach. CKV runs at 1.9 GHz and then at f_top.
.param fin        = 1.9e9
.param tedge      = 40p
.csparam top_hz   = {f_top}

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
    alterparam fin = $&top_hz
    reset
  end
  tran 1p 18n 6n 4p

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
