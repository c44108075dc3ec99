div_out on a buffered CKV at 2.3 and 1.9 GHz, into outstage

.include ../spice/div_out.sp
.include ../spice/outstage.sp

* ----------------------------------------------------------------------------
*  CKV through a standard-cell buffer
* ----------------------------------------------------------------------------

.param fin   = 2.3e9
.param tedge = 40p

vsrc  vsrc  0     {vdd}
vckv  ckvin 0     pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
xbuf  ckvin 0 0 vsrc vsrc ckv  sky130_fd_sc_hd__buf_4

* retimer, TDC and wire on the CKV net
cckv  ckv   0     25f

* ----------------------------------------------------------------------------
*  Divider, loaded by outstage with the gate open
* ----------------------------------------------------------------------------

vsup  vdiv  0     {vdd}
xdut  ckv clk1g vdiv 0 div_out

xout  clk1g vsrc clk_core vsrc 0 outstage
ccore clk_core 0  0.5p

.control
set num_threads=1

foreach tag 2g3 1g9
  strcmp other $tag 2g3
  if $other = 0
    alterparam fin=2.3e9
  else
    alterparam fin=1.9e9
  end
  reset
  tran 1p 24n 0 4p
  let vhalf = v(vsrc)[0]/2

  * division and duty over 12 output periods
  meas tran tin1  when v(ckv)=$&vhalf rise=1  td=8n
  meas tran tin2  when v(ckv)=$&vhalf rise=25 td=8n
  let period = (tin2 - tin1)/24
  meas tran tck1  when v(clk1g)=$&vhalf rise=1  td=$&tin1
  meas tran tck2  when v(clk1g)=$&vhalf rise=13 td=$&tin1
  meas tran thigh when v(clk1g)=$&vhalf fall=1  td=$&tck1
  let div_ratio = (tck2 - tck1)/(12*period)
  let duty_pct = 100*(thigh - tck1)*12/(tck2 - tck1)

  * CKV rising edge to each clk1g edge
  let tsearch = tck1 - period
  meas tran tzr when v(ckv)=$&vhalf rise=1 td=$&tsearch
  let tsearch = thigh - period
  meas tran tzf when v(ckv)=$&vhalf rise=1 td=$&tsearch
  let delay_rise_ps = 1e12*(tck1 - tzr)
  let delay_fall_ps = 1e12*(thigh - tzf)

  meas tran isup avg i(vsup) from=$&tin1 to=$&tin2
  let power_mw = -1e3*isup*v(vsrc)[0]

  let f_in_ghz = 1e-9/period
  echo "f_in_ghz_$tag = $&f_in_ghz"
  echo "div_ratio_$tag = $&div_ratio"
  echo "duty_pct_$tag = $&duty_pct"
  echo "delay_rise_ps_$tag = $&delay_rise_ps"
  echo "delay_fall_ps_$tag = $&delay_fall_ps"
  echo "power_mw_$tag = $&power_mw"
end
.endc
.end
