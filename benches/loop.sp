KNIPL closed loop, every block on transistors, logic co-simulated

* ============================================================================
*  loop.sp                Closed transistor loop around the logic
* ============================================================================
* benches/loop.py runs this deck in its run folder and writes the files that
* it includes there: loop_corner.sp (models, cells and the top level),
* loop_param.sp, loop_fref.sp (the reference edges), loop_top.sp (the top
* level and its bus loads), loop_logic.sp (the co-simulated logic, or the
* held codes of a preset check) and loop_bias.sp (the oscillator's bias).

.include loop_corner.sp
.include loop_param.sp
.csparam max_step = {max_step}
.csparam stop = {stop}

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
* One source a block domain, so that each block's power can be read, and one
* each for the reference buffer and the code drivers.

vdco   vdd_dco  0  {vdd}
vbuf   vdd_buf  0  {vdd}
vdiv   vdd_div  0  {vdd}
vtdc   vdd_tdc  0  {vdd}
vcnt   vdd_cnt  0  {vdd}
vout   vdd_out  0  {vdd}
vfrefb vdd_fref 0  {vdd}
vcode  vdd_code 0  {vdd}

* ----------------------------------------------------------------------------
*  Analog top level and its loads
* ----------------------------------------------------------------------------

.include loop_top.sp

* core clock net
cl_core clk_core 0 0.5p

* ----------------------------------------------------------------------------
*  Reference through a standard-cell buffer
* ----------------------------------------------------------------------------

.include loop_fref.sp
xfref  fref_pad 0 0 vdd_fref vdd_fref fref  sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
*  Logic and code drivers
* ----------------------------------------------------------------------------
* Each code and control line leaves the logic through a standard-cell
* inverter, whose input l_NAME carries the complement of the logic's level.

.include loop_logic.sp

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
* The 10 ps step holds the tank's integration error under 0.1% (about 2 MHz),
* and the preset check uses the same step, so that the error is common.

.ic v(xtop.outp)={vdd+0.3} v(xtop.outn)={vdd-0.3}
.include loop_bias.sp
.options bypass=1 klu

.control
set num_threads=1
* an XSPICE device cuts trtol to 1, which nearly triples the time points
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(fref) v(xtop.outp) v(xtop.outn) v(xtop.ckv) v(ckr) vdco#branch vbuf#branch vdiv#branch vtdc#branch vcnt#branch vout#branch vfrefb#branch vcode#branch
tran $&max_step $&stop
wrdata loop.txt v(fref) v(xtop.outp) v(xtop.outn) v(xtop.ckv) v(ckr) vdco#branch vbuf#branch vdiv#branch vtdc#branch vcnt#branch vout#branch vfrefb#branch vcode#branch
.endc

.end
