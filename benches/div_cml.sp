div_cml on the oscillator with every bank off and on a 1.9 GHz tank

* ============================================================================
*  div_cml.sp             Divider testbench at both ends of the range
* ============================================================================

.include ../spice/coil.sp
.include ../spice/dco.sp
.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp

* One divider runs from the oscillator itself with every code at 0, the
* highest frequency that the PVT gear can reach at this corner and
* temperature. A second divider runs beside it from a sine tank at 1.9 GHz.
.param amp        = 0.35
.param fin        = 1.9e9
.param rtank      = 190
.param ltank      = 1.5n
.param ctank      = {1/(ltank*(2*3.14159265*fin)**2)}

* ----------------------------------------------------------------------------
*  Oscillator with every bank off
* ----------------------------------------------------------------------------

vosc   vosc   0      {vdd}
xcoil  outp outn vosc coil
xdco   outp outn 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vosc 0 dco
xbuf   outp outn ckv vosc 0 ckv_buf
cckv   ckv    0      60f                                    $ retimer, tdc and div_out inputs with 20 fF of route
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

vsupo  vdivo  0      {vdd}
xduto  outp outn ckv2o vdivo 0 div_cml
cloado ckv2o  0      30f                                    $ counter clk and lsb inputs with their wire

* ----------------------------------------------------------------------------
*  Sine tank
* ----------------------------------------------------------------------------

* Each side is a parallel RLC tuned to the input frequency and driven by a
* sine current. 190 ohm is the tank's parallel resistance per side at
* resonance (3 nH, Q 10). 0.35 V peak is the smallest swing that the
* oscillator gives.
vtank  ctr    0      {vdd}
isp    ctr    tankp  sin(0  {amp/rtank} {fin} 0 0 0)
isn    ctr    tankn  sin(0 {-amp/rtank} {fin} 0 0 0)
rtp    tankp  ctr    {rtank}
rtn    tankn  ctr    {rtank}
ltp    tankp  ctr    {ltank}
ltn    tankn  ctr    {ltank}
ctp    tankp  ctr    {ctank}
ctn    tankn  ctr    {ctank}
vmp    tankp  inp    0
vmn    tankn  inn    0

vsup   vdiv   0      {vdd}
xdut   inp inn ckv2 vdiv 0 div_cml
cload  ckv2   0      30f                                    $ counter clk and lsb inputs with their wire

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The dividers' coupling and self-bias settle over the first 20 ns, so
* nothing earlier is kept.
tran 2.5p 32n 20n 2.5p

foreach tag top 1g9
  strcmp other $tag top
  if $other = 0
    let tank = v(outp) - v(outn)
    let clock_out = v(ckv2o)
    let supply = v(vdivo)
    let gate = v(xduto.ckp)
    let isup = i(vsupo)
  else
    let tank = v(inp) - v(inn)
    let clock_out = v(ckv2)
    let supply = v(vdiv)
    let gate = v(xdut.ckp)
    let isup = i(vsup)
  end
  wrdata clock_{$tag}.txt tank clock_out supply

  * tank zero crossing to each ckv2 edge
  let vhalf = supply[0]/2
  meas tran tck1  when clock_out=$&vhalf rise=2
  meas tran thigh when clock_out=$&vhalf fall=1 td=$&tck1
  meas tran tin1  when tank=0 rise=1
  meas tran tin2  when tank=0 rise=11
  let period = (tin2 - tin1)/10
  let tsearch = tck1 - period
  meas tran tzr when tank=0 rise=1 td=$&tsearch
  let tsearch = thigh - period
  meas tran tzf when tank=0 rise=1 td=$&tsearch
  let delay_rise_ps = 1e12*(tck1 - tzr)
  let delay_fall_ps = 1e12*(thigh - tzf)

  meas tran iavg avg isup
  let power_mw = -1e3*iavg*supply[0]
  meas tran gate_max_v max gate
  meas tran tank_swing_v max tank

  echo "tank_swing_v_$tag = $&tank_swing_v"
  echo "delay_rise_ps_$tag = $&delay_rise_ps"
  echo "delay_fall_ps_$tag = $&delay_fall_ps"
  echo "power_mw_$tag = $&power_mw"
  echo "gate_max_v_$tag = $&gate_max_v"
end

* input load per side at 1.9 GHz, the current projected on dv/dt
let vac = v(inp) - v(ctr)
let slope = deriv(vac)
let num = i(vmp)*slope
let den = slope*slope
meas tran qnum integ num
meas tran qden integ den
let cin_ff = 1e15*qnum/qden
echo "cin_ff_1g9 = $&cin_ff"
.endc
.end
