ckv_buf on the running tank into its loads

* ============================================================================
*  ckv_buf.sp             Clock buffer on the oscillator bench
* ============================================================================

* The tank runs at pvt 16, acq 32, trk 8, near the middle of the output range.

.include ../spice/coil.sp
.include ../spice/dco.sp
.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp

* ----------------------------------------------------------------------------
*  Oscillator, buffer and loads
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vbuf   vddb   0      {vdd}
vss    vss    0      0
vhi    hi     0      {vdd}

xcoil  outp outn vdd coil
xdco   outp outn hi vss vss vss vss hi vss vss vss vss vss
+      vss vss vss vss vss vss vss vss hi hi hi hi hi hi hi hi vdd vss dco
xbuf   outp outn ckv vddb vss ckv_buf
xdiv   outp outn ckv2 vdd vss div_cml

* ckv2 load estimate: the counter's clock and lsb inputs with their wire
cckv2  ckv2   vss    30f

* ckv load estimate: retimer, tdc and div_out clock inputs with 20 fF of wire
cckv   ckv    vss    60f

.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 2.5p 52n 0 2.5p
let mid = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let top = v(vdd)[0]*0.9
meas tran t_up when v(ckv)=$&mid rise=1 td=40n
let start = t_up
meas tran t_down when v(ckv)=$&mid fall=1 td=$&start
meas tran t_next when v(ckv)=$&mid rise=2 td=40n
meas tran t_rise0 when v(ckv)=$&low rise=1 td=$&start
let start = t_rise0
meas tran t_rise1 when v(ckv)=$&top rise=1 td=$&start
meas tran t_fall0 when v(ckv)=$&top fall=1 td=$&start
let start = t_fall0
meas tran t_fall1 when v(ckv)=$&low fall=1 td=$&start
meas tran i_buf avg i(vbuf) from=40n to=50n
let duty_pct = 100*(t_down - t_up)/(t_next - t_up)
let rise_ps = (t_rise1 - t_rise0)*1e12
let fall_ps = (t_fall1 - t_fall0)*1e12
let power_mw = -i_buf*v(vdd)[0]*1e3
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
.endc

.end
