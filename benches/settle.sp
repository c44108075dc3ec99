KNIPL settling run, fitted oscillator and dividers, ckv_buf retimer and TDC on transistors

* ============================================================================
*  settle.sp              Settling run on fitted stand-ins
* ============================================================================
* benches/settle.py runs this deck in its run folder and writes the files
* that it includes there: settle_corner.sp (models, cells and stand-ins),
* settle_param.sp (the fitted parameters), settle_fref.sp (the reference
* edges), settle_tdc.sp (the TDC and the loads of its word) and
* settle_logic.sp (the co-simulated logic).

.include settle_corner.sp
.include settle_param.sp
.csparam max_step = {max_step}
.csparam stop = {stop}

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
* The TDC has its own supply node, as in knipl_top. On the node vdd that the
* stand-ins share, the TDC drew no supply at all in ngspice and
* never decided (doc/failures/loop-settle-tdc-supply.rst).

vdd    vdd      0  {vdd}
vtdc   vdd_tdc  0  {vdd}
vfrefb vdd_fref 0  {vdd}
vcode  vdd_code 0  {vdd}

* ----------------------------------------------------------------------------
*  Fitted stand-ins
* ----------------------------------------------------------------------------

xdco   outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+      trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vdd 0  dco_fit
+      base={base} per_pvt={per_pvt} per_acq={per_acq} per_cell={per_cell} push={push} vdd_fit={vdd}
+      swing={swing}
xcml   outp outn ckv2 vdd 0  div_cml_fit  rise_delay={cml_rise} fall_delay={cml_fall} edge={cml_edge}
xdiv   ckv clk1g vdd 0  div_out_fit  rise_delay={div_rise} fall_delay={div_fall}
xcnt   ckv2 ckv2 cap_rise cap_fall count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+      count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0 ckv32 vdd 0  counter_fit
+      count_delay={count_delay} capture_delay={capture_delay} edge={count_edge}

* ----------------------------------------------------------------------------
*  Blocks on transistors
* ----------------------------------------------------------------------------

xbuf   outp outn ckv vdd 0  ckv_buf
xret   fref ckv cap_rise cap_fall ckr vdd 0  retimer
.include settle_tdc.sp

* wire load estimates of knipl_top
cw_ckv  ckv   0  20f
cw_ckv2 ckv2  0  10f
cw_fref fref  0  15f

* logic clocks and the enable's input gate
cg_ckr   ckr   0  50f
cg_ckv32 ckv32 0  5f
cg_en    en    0  2f

* ----------------------------------------------------------------------------
*  Reference, logic and code drivers
* ----------------------------------------------------------------------------

.include settle_fref.sp
xfref  fref_pad 0 0 vdd_fref vdd_fref fref  sky130_fd_sc_hd__buf_4
.include settle_logic.sp

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
* The step is held to 25 ps, because at 50 ps the transistor ckv_buf timed
* its sine input with 2.4 ps of scatter. The output stage is left out, since
* nothing of the loop depends on it, and clk1g stays a digital node inside
* the div_out stand-in.

.options bypass=1 klu

.control
set num_threads=1
* an XSPICE device cuts trtol to 1, which nearly triples the time points
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(fref) v(outp) v(outn) v(ckv) v(ckr)
tran $&max_step $&stop
wrdata settle.txt v(fref) v(outp) v(outn) v(ckv) v(ckr)
.endc

.end
