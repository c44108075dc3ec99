KNIPL output stage through the gears, a lost reference and an FCW relock, logic co-simulated

* ============================================================================
*  outstage_logic.sp      Core clock through gear changes and outages
* ============================================================================
* benches/outstage_logic.py writes the included files into the run folder:
* outstage_corner.sp (models, cells and kit cells), outstage_param.sp,
* outstage_fref.sp (the reference edges), outstage_cosim.sp
* (the logic and its code drivers) and outstage_bias.sp (the oscillator's
* bias).

.include outstage_corner.sp
.include outstage_param.sp
.csparam max_step = {max_step}
.csparam stop = {stop}

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

vdco   vdd_dco  0  {vdd}
vbuf   vdd_buf  0  {vdd}
vout   vdd_out  0  {vdd}
vret   vdd_ret  0  {vdd}
vfrefb vdd_fref 0  {vdd}
vcode  vdd_code 0  {vdd}

* ----------------------------------------------------------------------------
*  Oscillator, buffer, output path and retimer
* ----------------------------------------------------------------------------

xcoil  outp outn vdd_dco  coil
xdco   outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+      trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vdd_dco 0  dco
xbuf   outp outn ckv vdd_buf 0  ckv_buf
xdiv   ckv clk1g vdd_out 0  div_out
xret   fref ckv cap_rise cap_fall ckr vdd_ret 0  retimer
xout   clk1g en clk_core vdd_out 0  outstage

* ----------------------------------------------------------------------------
*  Loads of the blocks left out
* ----------------------------------------------------------------------------
* div_cml reaches each tank node through 200 fF in series with about 33 fF
* of clock gates, and 3 fF of wire.
cdiv_p    outp      0  31f
cdiv_n    outn      0  31f

* TDC inputs, as in the preset sweep deck
ctdc_ckv  ckv       0  12f
ctdc_fref fref      0  10f

* six counter capture clocks on each strobe
ccnt_rise cap_rise  0  6f
ccnt_fall cap_fall  0  6f

* wire load estimates of knipl_top
cw_ckv    ckv       0  20f
cw_fref   fref      0  15f
cw_rise   cap_rise  0  6f
cw_fall   cap_fall  0  6f

* logic inputs and the core clock net
cg_ckr    ckr       0  50f
cl_core   clk_core  0  0.5p

* ----------------------------------------------------------------------------
*  Reference through a standard-cell gate
* ----------------------------------------------------------------------------
* The wrapper's ref_run removes reference edges for the outage, through the
* gate that drives FREF in place of the loop deck's buffer.

.include outstage_fref.sp
xfref  fref_pad ref_run 0 0 vdd_fref vdd_fref fref  sky130_fd_sc_hd__and2_4

* ----------------------------------------------------------------------------
*  Logic and code drivers
* ----------------------------------------------------------------------------
* Each code line and the enable leave the logic through a standard-cell
* inverter, whose input l_NAME carries the complement of the logic's level.
* The gear, watchdog and lock flags drive only probe nodes.

.include outstage_cosim.sp

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------

.ic v(outp)={vdd+0.3} v(outn)={vdd-0.3}
.include outstage_bias.sp
.options bypass=1 klu

.control
set num_threads=1
* an XSPICE device cuts trtol to 1, which nearly triples the time points
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(fref_pad) v(fref) v(ckv) v(ckr) v(clk1g) v(en) v(clk_core) v(gear1) v(gear0) v(missing) v(locked) v(vdd_out)
tran $&max_step $&stop
wrdata outstage_logic.txt v(fref_pad) v(fref) v(ckv) v(ckr) v(clk1g) v(en) v(clk_core) v(gear1) v(gear0) v(missing) v(locked) v(vdd_out)
.endc

.end
