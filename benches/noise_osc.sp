* ============================================================================
*  noise_osc.sp           Oscillator and tank loads for the noise decks
* ============================================================================
* The including deck supplies vdd, vdd_buf and vdd_div and the CKV and CKV2
* loads. Its parameters hold the codes (pvt, acq, and trk cells on), and cells
* trk to trk+3 switch on at trk_on and off at trk_off.

xcoil  outp outn vdd coil
xdco   outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+      trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vdd 0 dco
xbuf   outp outn ckv vdd_buf 0 ckv_buf
xcml   outp outn ckv2 vdd_div 0 div_cml

* ----------------------------------------------------------------------------
*  Code drivers, kit inverters on the logic's own supply
* ----------------------------------------------------------------------------

vbench vbench 0 {vdd}

.param bit(code, k) = {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

vlpvt4 l_pvt4 0 {vdd*(1 - bit(pvt, 4))}
vlpvt3 l_pvt3 0 {vdd*(1 - bit(pvt, 3))}
vlpvt2 l_pvt2 0 {vdd*(1 - bit(pvt, 2))}
vlpvt1 l_pvt1 0 {vdd*(1 - bit(pvt, 1))}
vlpvt0 l_pvt0 0 {vdd*(1 - bit(pvt, 0))}
vlacq5 l_acq5 0 {vdd*(1 - bit(acq, 5))}
vlacq4 l_acq4 0 {vdd*(1 - bit(acq, 4))}
vlacq3 l_acq3 0 {vdd*(1 - bit(acq, 3))}
vlacq2 l_acq2 0 {vdd*(1 - bit(acq, 2))}
vlacq1 l_acq1 0 {vdd*(1 - bit(acq, 1))}
vlacq0 l_acq0 0 {vdd*(1 - bit(acq, 0))}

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

* tracking cells: trk cells on, cells trk to trk+3 also on from trk_on to trk_off
.param rest(k)   = {k < trk ? 0 : vdd}
.param during(k) = {k < trk + 4 ? 0 : vdd}

vltrk0  l_trk0  0 pwl(0 {rest(0)} {trk_on} {rest(0)} {trk_on+50p} {during(0)} {trk_off} {during(0)} {trk_off+50p} {rest(0)})
vltrk1  l_trk1  0 pwl(0 {rest(1)} {trk_on} {rest(1)} {trk_on+50p} {during(1)} {trk_off} {during(1)} {trk_off+50p} {rest(1)})
vltrk2  l_trk2  0 pwl(0 {rest(2)} {trk_on} {rest(2)} {trk_on+50p} {during(2)} {trk_off} {during(2)} {trk_off+50p} {rest(2)})
vltrk3  l_trk3  0 pwl(0 {rest(3)} {trk_on} {rest(3)} {trk_on+50p} {during(3)} {trk_off} {during(3)} {trk_off+50p} {rest(3)})
vltrk4  l_trk4  0 pwl(0 {rest(4)} {trk_on} {rest(4)} {trk_on+50p} {during(4)} {trk_off} {during(4)} {trk_off+50p} {rest(4)})
vltrk5  l_trk5  0 pwl(0 {rest(5)} {trk_on} {rest(5)} {trk_on+50p} {during(5)} {trk_off} {during(5)} {trk_off+50p} {rest(5)})
vltrk6  l_trk6  0 pwl(0 {rest(6)} {trk_on} {rest(6)} {trk_on+50p} {during(6)} {trk_off} {during(6)} {trk_off+50p} {rest(6)})
vltrk7  l_trk7  0 pwl(0 {rest(7)} {trk_on} {rest(7)} {trk_on+50p} {during(7)} {trk_off} {during(7)} {trk_off+50p} {rest(7)})
vltrk8  l_trk8  0 pwl(0 {rest(8)} {trk_on} {rest(8)} {trk_on+50p} {during(8)} {trk_off} {during(8)} {trk_off+50p} {rest(8)})
vltrk9  l_trk9  0 pwl(0 {rest(9)} {trk_on} {rest(9)} {trk_on+50p} {during(9)} {trk_off} {during(9)} {trk_off+50p} {rest(9)})
vltrk10 l_trk10 0 pwl(0 {rest(10)} {trk_on} {rest(10)} {trk_on+50p} {during(10)} {trk_off} {during(10)} {trk_off+50p} {rest(10)})
vltrk11 l_trk11 0 pwl(0 {rest(11)} {trk_on} {rest(11)} {trk_on+50p} {during(11)} {trk_off} {during(11)} {trk_off+50p} {rest(11)})
vltrk12 l_trk12 0 pwl(0 {rest(12)} {trk_on} {rest(12)} {trk_on+50p} {during(12)} {trk_off} {during(12)} {trk_off+50p} {rest(12)})
vltrk13 l_trk13 0 pwl(0 {rest(13)} {trk_on} {rest(13)} {trk_on+50p} {during(13)} {trk_off} {during(13)} {trk_off+50p} {rest(13)})
vltrk14 l_trk14 0 pwl(0 {rest(14)} {trk_on} {rest(14)} {trk_on+50p} {during(14)} {trk_off} {during(14)} {trk_off+50p} {rest(14)})
vltrk15 l_trk15 0 pwl(0 {rest(15)} {trk_on} {rest(15)} {trk_on+50p} {during(15)} {trk_off} {during(15)} {trk_off+50p} {rest(15)})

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
