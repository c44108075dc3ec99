ckv_buf on the oscillator with every bank off and on a 1.9 GHz tank

* ============================================================================
*  ckv_buf.sp             Clock buffer at both ends of the range
* ============================================================================

.include ../spice/coil.sp
.include ../spice/dco.sp
.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp

* One buffer runs from the oscillator itself with every code at 0, the
* highest frequency that the PVT gear can reach at this corner and
* temperature. A second buffer runs beside it from a sine tank at 1.9 GHz.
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
xdivo  outp outn ckv2o vosc 0 div_cml
cck2o  ckv2o  0      30f                                    $ counter clk and lsb inputs with their wire
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

vbufo  vbufo  0      {vdd}
xbufo  outp outn ckvo vbufo 0 ckv_buf
cckvo  ckvo   0      60f                                    $ retimer, tdc and div_out inputs with 20 fF of route

* ----------------------------------------------------------------------------
*  Sine tank
* ----------------------------------------------------------------------------

* Each side is a parallel RLC tuned to the input frequency and driven by a
* sine current. 190 ohm is the tank's parallel resistance per side at
* resonance (3 nH, Q 10). 0.35 V peak is the smallest swing that the
* oscillator gives.
vtank  ctr    0      {vdd}
isp    ctr    inp    sin(0  {amp/rtank} {fin} 0 0 0)
isn    ctr    inn    sin(0 {-amp/rtank} {fin} 0 0 0)
rtp    inp    ctr    {rtank}
rtn    inn    ctr    {rtank}
ltp    inp    ctr    {ltank}
ltn    inn    ctr    {ltank}
ctp    inp    ctr    {ctank}
ctn    inn    ctr    {ctank}
xdiv   inp inn ckv2 ctr 0 div_cml
cck2   ckv2   0      30f                                    $ counter clk and lsb inputs with their wire

vbuf   vbuf   0      {vdd}
xbuf   inp inn ckv vbuf 0 ckv_buf
cckv   ckv    0      60f                                    $ retimer, tdc and div_out inputs with 20 fF of route

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The input coupling settles over the first 12 ns, so nothing earlier is
* kept.
tran 2.5p 24n 12n 2.5p

foreach tag top 1g9
  strcmp other $tag top
  if $other = 0
    let tank = v(outp) - v(outn)
    let clock_out = v(ckvo)
    let supply = v(vbufo)
    let isup = i(vbufo)
  else
    let tank = v(inp) - v(inn)
    let clock_out = v(ckv)
    let supply = v(vbuf)
    let isup = i(vbuf)
  end
  wrdata clock_{$tag}.txt tank clock_out supply

  * 10 to 90% edges
  let low = supply[0]*0.1
  let top = supply[0]*0.9
  meas tran t_rise0 when clock_out=$&low rise=2
  meas tran t_rise1 when clock_out=$&top rise=1 td=$&t_rise0
  meas tran t_fall0 when clock_out=$&top fall=1 td=$&t_rise1
  meas tran t_fall1 when clock_out=$&low fall=1 td=$&t_fall0
  let rise_ps = (t_rise1 - t_rise0)*1e12
  let fall_ps = (t_fall1 - t_fall0)*1e12
  meas tran iavg avg isup
  let power_mw = -iavg*supply[0]*1e3
  echo "rise_ps_$tag = $&rise_ps"
  echo "fall_ps_$tag = $&fall_ps"
  echo "power_mw_$tag = $&power_mw"
end
.endc

.end
