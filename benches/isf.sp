oscillator impulse sensitivity from charge kicks

* ============================================================================
*  isf.sp                 Charge kicks into the tank nodes
* ============================================================================
* isf_kicks.sp holds one current source a kick, each a 10 ps triangle into
* outp or outn. Kicks are spaced so that each phase shift settles before the
* next kick.

.include noise_setup.sp
.include noise_osc.sp
.include isf_kicks.sp

vdd    vdd     0    {vdd}
vbuf   vdd_buf vdd  0
vdiv   vdd_div vdd  0

* retimer, tdc and div_out clock inputs with 20 fF of wire
cckv   ckv     0    60f
* counter clock and lsb inputs with their wire
cckv2  ckv2    0    30f

.ic v(outp)={vdd+0.04} v(outn)={vdd-0.04}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&stop 0 $&tmax
wrdata isf.txt v(outp) v(outn)
.endc

.end
