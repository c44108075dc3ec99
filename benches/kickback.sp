TDC kickback on the tank with FREF firing every 10 ns

* ============================================================================
*  kickback.sp            Oscillator with its whole CKV load, FREF firing
* ============================================================================
* FREF rises at fref_at and every 10 ns after it, through a standard-cell
* buffer. Each block has its own supply, so that the current drawn at the
* reference rate can be read apart from the oscillator's.

.include noise_setup.sp
.include noise_osc.sp
.include kickback_tdc.sp

vdd    vdd     0    {vdd}
vbuf   vdd_buf 0    {vdd}
vdiv   vdd_div 0    {vdd}
vtdc   vdd_tdc 0    {vdd}
vret   vdd_ret 0    {vdd}
vout   vdd_out 0    {vdd}

* reference and arm, through standard cells
vfref  fref_pad 0   pulse(0 {vdd} {fref_at} 100p 100p 4.9n 10n)
xbfref fref_pad 0 0 vbench vbench fref sky130_fd_sc_hd__buf_4
vlarm  l_arm   0    0
xdarm  l_arm 0 0 vbench vbench arm sky130_fd_sc_hd__inv_1

* the rest of the CKV load
xret   fref ckv cap_rise cap_fall ckr vdd_ret 0 retimer
xdivo  ckv clk1g vdd_out 0 div_out

* wire and next-stage loads
cw_ckv  ckv      0  20f
cw_fref fref     0  15f
* outstage's synchroniser and gate clocks
cl_clk  clk1g    0  10f
* the counter's capture registers, seven clock inputs each
cl_capr cap_rise 0  25f
cl_capf cap_fall 0  25f
* the logic's clock tree
cl_ckr  ckr      0  50f
* counter clock and lsb inputs with their wire
cckv2   ckv2     0  30f

.ic v(outp)={vdd+0.04} v(outn)={vdd-0.04}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&stop 0 $&tmax
wrdata kickback.txt v(outp) v(outn) v(ckv) i(vtdc) i(vret) i(vout) i(vbuf)
* qnodes comes with the TDC instance in kickback_tdc.sp
wrdata kickback_q.txt $qnodes
.endc

.end
