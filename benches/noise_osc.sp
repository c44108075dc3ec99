* ============================================================================
*  noise_osc.sp           Oscillator, clock buffer and divider core
* ============================================================================
* The including deck supplies vdd, vdd_buf, vdd_div and vbench (the code
* drivers' own supply) and the loads of CKV and CKV2.

xcoil  outp outn vdd coil
xdco   outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+      trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vdd 0 dco
xbuf   outp outn ckv vdd_buf 0 ckv_buf
xcml   outp outn ckv2 vdd_div 0 div_cml

* ----------------------------------------------------------------------------
*  Code drivers, kit inverters on the logic's own supply
* ----------------------------------------------------------------------------

* model_codes.sp drives the inverter inputs l_pvt*, l_acq* and l_trk*
.include model_codes.sp

xdpvt4 l_pvt4 0 0 vbench vbench pvt4 sky130_fd_sc_hd__inv_1
xdpvt3 l_pvt3 0 0 vbench vbench pvt3 sky130_fd_sc_hd__inv_1
xdpvt2 l_pvt2 0 0 vbench vbench pvt2 sky130_fd_sc_hd__inv_1
xdpvt1 l_pvt1 0 0 vbench vbench pvt1 sky130_fd_sc_hd__inv_1
xdpvt0 l_pvt0 0 0 vbench vbench pvt0 sky130_fd_sc_hd__inv_1
xdacq5 l_acq5 0 0 vbench vbench acq5 sky130_fd_sc_hd__inv_1
xdacq4 l_acq4 0 0 vbench vbench acq4 sky130_fd_sc_hd__inv_1
xdacq3 l_acq3 0 0 vbench vbench acq3 sky130_fd_sc_hd__inv_1
xdacq2 l_acq2 0 0 vbench vbench acq2 sky130_fd_sc_hd__inv_1
xdacq1 l_acq1 0 0 vbench vbench acq1 sky130_fd_sc_hd__inv_1
xdacq0 l_acq0 0 0 vbench vbench acq0 sky130_fd_sc_hd__inv_1

xdtrk0  l_trk0  0 0 vbench vbench trk0  sky130_fd_sc_hd__inv_1
xdtrk1  l_trk1  0 0 vbench vbench trk1  sky130_fd_sc_hd__inv_1
xdtrk2  l_trk2  0 0 vbench vbench trk2  sky130_fd_sc_hd__inv_1
xdtrk3  l_trk3  0 0 vbench vbench trk3  sky130_fd_sc_hd__inv_1
xdtrk4  l_trk4  0 0 vbench vbench trk4  sky130_fd_sc_hd__inv_1
xdtrk5  l_trk5  0 0 vbench vbench trk5  sky130_fd_sc_hd__inv_1
xdtrk6  l_trk6  0 0 vbench vbench trk6  sky130_fd_sc_hd__inv_1
xdtrk7  l_trk7  0 0 vbench vbench trk7  sky130_fd_sc_hd__inv_1
xdtrk8  l_trk8  0 0 vbench vbench trk8  sky130_fd_sc_hd__inv_1
xdtrk9  l_trk9  0 0 vbench vbench trk9  sky130_fd_sc_hd__inv_1
xdtrk10 l_trk10 0 0 vbench vbench trk10 sky130_fd_sc_hd__inv_1
xdtrk11 l_trk11 0 0 vbench vbench trk11 sky130_fd_sc_hd__inv_1
xdtrk12 l_trk12 0 0 vbench vbench trk12 sky130_fd_sc_hd__inv_1
xdtrk13 l_trk13 0 0 vbench vbench trk13 sky130_fd_sc_hd__inv_1
xdtrk14 l_trk14 0 0 vbench vbench trk14 sky130_fd_sc_hd__inv_1
xdtrk15 l_trk15 0 0 vbench vbench trk15 sky130_fd_sc_hd__inv_1
