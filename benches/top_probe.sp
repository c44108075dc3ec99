oscillator with every bank off, the highest frequency of the PVT gear

* ============================================================================
*  top_probe.sp           Oscillator frequency with every code at 0
* ============================================================================

* The oscillator carries its real loads, as in the dco bench. benches/
* top_bench.py runs this deck before a block deck at each corner and
* temperature, so that the block runs at the frequency found here.

.include ../spice/coil.sp
.include ../spice/dco.sp
.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp

vosc   vosc   0      {vdd}
xcoil  outp outn vosc coil
xdco   outp outn 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vosc 0 dco
xbuf   outp outn ckv vosc 0 ckv_buf
xdiv   outp outn ckv2 vosc 0 div_cml
cckv2  ckv2   0      30f                                    $ counter clk and lsb inputs with their wire
cckv   ckv    0      60f                                    $ retimer, tdc and div_out inputs with 20 fF of route
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

.control
set num_threads=1

* two windows of ten periods after 8 ns, 180 steps a cycle or more
save v(outp) v(outn)
tran 2.5p 20n 0 2.5p
let tank = v(outp) - v(outn)
meas tran osc1 when tank=0 rise=1  td=8n
meas tran osc2 when tank=0 rise=11 td=8n
meas tran osc3 when tank=0 rise=21 td=8n
meas tran swing max tank from=8n
let f_early = 10/(osc2 - osc1)
let f_late = 10/(osc3 - osc2)
let drift_ppm = 1e6*abs(f_late - f_early)/f_late
echo "f_top_hz = $&f_late"
echo "top_drift_ppm = $&drift_ppm"
echo "tank_swing_v = $&swing"
.endc
.end
