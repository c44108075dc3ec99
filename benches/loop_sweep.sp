KNIPL preset sweep, oscillator with its code drivers and the loop's blocks but the TDC

* ============================================================================
*  loop_sweep.sp          Tank frequency against held codes
* ============================================================================
* benches/loop.py writes the included files into the run folder:
* loop_corner.sp (models and cells), sweep_param.sp, sweep_fref.sp (the
* reference edges), sweep_codes.sp (the code drivers and their inputs,
* stepped through the settings) and sweep_bias.sp (the oscillator's bias).

.include loop_corner.sp
.include sweep_param.sp
.csparam max_step = {max_step}
.csparam stop = {stop}

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

* The last setting of a sweep may repeat at a raised supply, for the push.
vdd    vdd      0  pwl(0 {vdd} {push_at} {vdd} {push_at+20e-12} {vdd+push_step})
vcode  vdd_code 0  {vdd}

* ----------------------------------------------------------------------------
*  Blocks as in knipl_top, the TDC replaced by its input load
* ----------------------------------------------------------------------------

xcoil  outp outn vdd  coil
xdco   outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+      trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vdd 0  dco
xbuf   outp outn ckv vdd 0  ckv_buf
xcml   outp outn ckv2 vdd 0  div_cml
xdiv   ckv clk1g vdd 0  div_out
xret   fref ckv cap_rise cap_fall ckr vdd 0  retimer
xcnt   ckv2 ckv2 cap_rise cap_fall count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+      count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0 ckv32 vdd 0  counter
xout   clk1g vdd clk_core vdd 0  outstage

* TDC inputs, estimated: the CKV gate and the CKV and FREF arm latches
ctdc_ckv  ckv   0  12f
ctdc_fref fref  0  10f

* wire load estimates of knipl_top
cw_ckv  ckv   0  20f
cw_ckv2 ckv2  0  10f
cw_fref fref  0  15f

* logic inputs
cg_ckr   ckr   0  50f
cg_ckv32 ckv32 0  5f
cl_core  clk_core 0 0.5p

* ----------------------------------------------------------------------------
*  Reference and codes
* ----------------------------------------------------------------------------

.include sweep_fref.sp
xfref  fref_pad 0 0 vdd_code vdd_code fref  sky130_fd_sc_hd__buf_4
.include sweep_codes.sp

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------

* The bias is held at the oscillator's own operating point, because the
* whole deck's fails at ff and gmin stepping leaves a false bias state.
.ic v(outp)={vdd+0.3} v(outn)={vdd-0.3}
.include sweep_bias.sp
.options bypass=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ckv) v(ckv2) v(clk1g) v(fref) v(cap_rise) v(cap_fall) v(count_rise0) v(count_rise1) v(count_rise2) v(count_fall0) v(count_fall2) v(xcnt.cnt0) v(ckr)
tran $&max_step $&stop
wrdata sweep.txt v(outp) v(outn) v(ckv) v(ckv2) v(clk1g) v(fref) v(cap_rise) v(cap_fall) v(count_rise0) v(count_rise1) v(count_rise2) v(count_fall0) v(count_fall2) v(xcnt.cnt0) v(ckr)
.endc

.end
