div_cml on a sine tank at 2.3 and 1.9 GHz

.include ../spice/div_cml.sp

* ----------------------------------------------------------------------------
*  Tank source
* ----------------------------------------------------------------------------

* Each side is a parallel RLC tuned to the input frequency and driven by a
* sine current: 190 ohm is the tank's parallel resistance per side at
* resonance (3 nH, Q 10). 0.35 V peak is the smallest swing that the
* oscillator gives.
.param amp   = 0.35
.param fin   = 2.3e9
.param rtank = 190
.param ltank = 1.5n
.param ctank = {1/(ltank*(2*3.14159265*fin)**2)}

vtank ctr   0     {vdd}
isp   ctr   tankp sin(0  {amp/rtank} {fin} 0 0 0)
isn   ctr   tankn sin(0 {-amp/rtank} {fin} 0 0 0)
rtp   tankp ctr   {rtank}
rtn   tankn ctr   {rtank}
ltp   tankp ctr   {ltank}
ltn   tankn ctr   {ltank}
ctp   tankp ctr   {ctank}
ctn   tankn ctr   {ctank}
vmp   tankp inp   0
vmn   tankn inn   0

* ----------------------------------------------------------------------------
*  Divider and its load
* ----------------------------------------------------------------------------

vsup  vdiv 0    {vdd}
xdut  inp inn ckv2 vdiv 0 div_cml

* counter clk and lsb inputs with their wire, until the counter is drawn
cload ckv2 0    30f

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
  tran 1p 35n 0 4p
  let vhalf = v(ctr)[0]/2
  let vtank = v(inp) - v(inn)

  * division and duty over 12 output periods
  meas tran tin1  when vtank=0 rise=1  td=20n
  meas tran tin2  when vtank=0 rise=25 td=20n
  let period = (tin2 - tin1)/24
  meas tran tck1  when v(ckv2)=$&vhalf rise=1  td=$&tin1
  meas tran tck2  when v(ckv2)=$&vhalf rise=13 td=$&tin1
  meas tran thigh when v(ckv2)=$&vhalf fall=1  td=$&tck1
  let div_ratio = (tck2 - tck1)/(12*period)
  let duty_pct = 100*(thigh - tck1)*12/(tck2 - tck1)

  * tank zero crossing to each ckv2 edge
  let tsearch = tck1 - period
  meas tran tzr when vtank=0 rise=1 td=$&tsearch
  let tsearch = thigh - period
  meas tran tzf when vtank=0 rise=1 td=$&tsearch
  let delay_rise_ps = 1e12*(tck1 - tzr)
  let delay_fall_ps = 1e12*(thigh - tzf)

  * input load per side, the current projected on dv/dt
  let vac = v(inp) - v(ctr)
  let slope = deriv(vac)
  let iin = i(vmp)
  let num = iin*slope
  let den = slope*slope
  meas tran qnum integ num from=$&tin1 to=$&tin2
  meas tran qden integ den from=$&tin1 to=$&tin2
  let cin_ff = 1e15*qnum/qden

  meas tran isup avg i(vsup) from=$&tin1 to=$&tin2
  let power_mw = -1e3*isup*v(ctr)[0]
  meas tran gate_max_v max v(xdut.ckp) from=$&tin1 to=$&tin2
  meas tran tank_peak_v max vac from=$&tin1 to=$&tin2

  let f_in_ghz = 1e-9/period
  echo "f_in_ghz_$tag = $&f_in_ghz"
  echo "tank_peak_v_$tag = $&tank_peak_v"
  echo "div_ratio_$tag = $&div_ratio"
  echo "duty_pct_$tag = $&duty_pct"
  echo "delay_rise_ps_$tag = $&delay_rise_ps"
  echo "delay_fall_ps_$tag = $&delay_fall_ps"
  echo "cin_ff_$tag = $&cin_ff"
  echo "power_mw_$tag = $&power_mw"
  echo "gate_max_v_$tag = $&gate_max_v"
end
.endc
.end
