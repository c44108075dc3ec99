model_dco: oscillator frequency, pushing and clock delays for the loop model

* ============================================================================
*  model_dco.sp           Oscillator and clock paths for the loop model
* ============================================================================

* One transient steps the codes through the settings in model_codes.sp, each
* held for hold after a first hold of lead, with the supply dvdd higher for
* the hold from push_time. The codes come
* from the logic's standard-cell drivers, as in the loop, so the frequency
* steps carry the drivers' delay and the banks' settling. The next stages'
* clock inputs load CKV and CKV2 as lumped capacitors, because the counter
* and the retimer would nearly triple the run time.

.include model_setup.sp
.include model_codes.sp

.csparam stop_time = {lead + (settings - 1) * hold}

* ----------------------------------------------------------------------------
*  Supply
* ----------------------------------------------------------------------------

vsup   vdd    0      pwl(0 {vdd} {push_time} {vdd} {push_time + 100p} {vdd + dvdd}
+                        {push_time + hold} {vdd + dvdd} {push_time + hold + 100p} {vdd})

* ----------------------------------------------------------------------------
*  Oscillator, clock buffer and dividers
* ----------------------------------------------------------------------------

xcoil  outp outn vdd coil
xdco   outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0 trk15 trk14 trk13 trk12
+      trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vdd 0 dco
xbuf   outp outn ckv vdd 0 ckv_buf
xcml   outp outn ckv2 vdd 0 div_cml
xdiv   ckv clk1g vdd 0 div_out

* ----------------------------------------------------------------------------
*  Next stages
* ----------------------------------------------------------------------------

cwckv  ckv    0      45f                                    $ retimer and TDC clock inputs with 20 fF of route
cwck2  ckv2   0      40f                                    $ counter clock and lsb inputs with 10 fF of route
cwclk  clk1g  0      8f                                     $ outstage input and route

* ----------------------------------------------------------------------------
*  Code drivers, the logic's output cells
* ----------------------------------------------------------------------------

xd_pvt4   l_pvt4   0 0 vdd vdd pvt4   sky130_fd_sc_hd__inv_1
xd_pvt3   l_pvt3   0 0 vdd vdd pvt3   sky130_fd_sc_hd__inv_1
xd_pvt2   l_pvt2   0 0 vdd vdd pvt2   sky130_fd_sc_hd__inv_1
xd_pvt1   l_pvt1   0 0 vdd vdd pvt1   sky130_fd_sc_hd__inv_1
xd_pvt0   l_pvt0   0 0 vdd vdd pvt0   sky130_fd_sc_hd__inv_1
xd_acq5   l_acq5   0 0 vdd vdd acq5   sky130_fd_sc_hd__inv_1
xd_acq4   l_acq4   0 0 vdd vdd acq4   sky130_fd_sc_hd__inv_1
xd_acq3   l_acq3   0 0 vdd vdd acq3   sky130_fd_sc_hd__inv_1
xd_acq2   l_acq2   0 0 vdd vdd acq2   sky130_fd_sc_hd__inv_1
xd_acq1   l_acq1   0 0 vdd vdd acq1   sky130_fd_sc_hd__inv_1
xd_acq0   l_acq0   0 0 vdd vdd acq0   sky130_fd_sc_hd__inv_1
xd_trk15  l_trk15  0 0 vdd vdd trk15  sky130_fd_sc_hd__inv_1
xd_trk14  l_trk14  0 0 vdd vdd trk14  sky130_fd_sc_hd__inv_1
xd_trk13  l_trk13  0 0 vdd vdd trk13  sky130_fd_sc_hd__inv_1
xd_trk12  l_trk12  0 0 vdd vdd trk12  sky130_fd_sc_hd__inv_1
xd_trk11  l_trk11  0 0 vdd vdd trk11  sky130_fd_sc_hd__inv_1
xd_trk10  l_trk10  0 0 vdd vdd trk10  sky130_fd_sc_hd__inv_1
xd_trk9   l_trk9   0 0 vdd vdd trk9   sky130_fd_sc_hd__inv_1
xd_trk8   l_trk8   0 0 vdd vdd trk8   sky130_fd_sc_hd__inv_1
xd_trk7   l_trk7   0 0 vdd vdd trk7   sky130_fd_sc_hd__inv_1
xd_trk6   l_trk6   0 0 vdd vdd trk6   sky130_fd_sc_hd__inv_1
xd_trk5   l_trk5   0 0 vdd vdd trk5   sky130_fd_sc_hd__inv_1
xd_trk4   l_trk4   0 0 vdd vdd trk4   sky130_fd_sc_hd__inv_1
xd_trk3   l_trk3   0 0 vdd vdd trk3   sky130_fd_sc_hd__inv_1
xd_trk2   l_trk2   0 0 vdd vdd trk2   sky130_fd_sc_hd__inv_1
xd_trk1   l_trk1   0 0 vdd vdd trk1   sky130_fd_sc_hd__inv_1
xd_trk0   l_trk0   0 0 vdd vdd trk0   sky130_fd_sc_hd__inv_1

.ic v(outp)={vdd + 0.3} v(outn)={vdd - 0.3}

* ----------------------------------------------------------------------------
*  Run, 50 steps a cycle
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ckv) v(ckv2) v(clk1g) v(vdd)
tran 10p $&stop_time 0 10p
wrdata dco.txt v(outp) v(outn) v(ckv) v(ckv2) v(clk1g) v(vdd)
.endc

.end
