dco bank-edge codes, code-change settling and supply pushing in one transient

* ============================================================================
*  dco.sp                 Oscillator bank, settling and pushing bench
* ============================================================================

* One transient holds each code of benches/dco.py in turn at the temperature
* that the run sets, and dco.py takes every figure from wave.txt. The bank-edge
* codes come first: the PVT pairs at each binary carry and both ends, and the
* acquisition pairs at PVT 16, with the top of every band (acquisition and
* tracking off) measured before its bottom so that the two codes of a pair
* follow each other. The acquisition code then steps from 31 to 32 and back
* with eight tracking cells on, and the supply steps up by 50 mV at that code.
* The code and supply sources are written by 'python3 benches/dco.py
* --sources', and the tests check that they match its schedule.
*
* Every bank-switch junction current is read from the kit's own junction
* model (BSIM4 ibd and ibs, forward positive); tests/cases/dco_junction.sp
* checks that readout against the diode equation at a known forward bias.

.option klu

.include ../spice/coil.sp
.include ../spice/dco.sp
.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp

* ----------------------------------------------------------------------------
*  Oscillator and its loads
* ----------------------------------------------------------------------------

vss    vss    0      0

xcoil  outp outn vdd coil
xdco   outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+      trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vdd vss dco
xbuf   outp outn ckv vdd vss ckv_buf
xdiv   outp outn ckv2 vdd vss div_cml

* ckv2 load estimate: the counter's clock and lsb inputs with their wire
cckv2  ckv2   vss    30f

* ckv load estimate: retimer, tdc and div_out clock inputs with 20 fF of wire
cckv   ckv    vss    60f

.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

* ----------------------------------------------------------------------------
*  Supply and codes, 50 ps code edges behind 1 kOhm like a standard-cell output
* ----------------------------------------------------------------------------

vpvt4  pvt4_s  0 pwl(0 0 72n 0 72.05n {vdd} 263n {vdd} 263.05n 0 305n 0 305.05n {vdd})
vpvt3  pvt3_s  0 pwl(0 0 56n 0 56.05n {vdd} 72n {vdd} 72.05n 0 227n 0 227.05n {vdd} 273n {vdd} 273.05n 0)
vpvt2  pvt2_s  0 pwl(0 0 40n 0 40.05n {vdd} 56n {vdd} 56.05n 0 64n 0 64.05n {vdd} 72n {vdd} 72.05n 0 227n 0 227.05n {vdd} 281n {vdd} 281.05n 0)
vpvt1  pvt1_s  0 pwl(0 0 24n 0 24.05n {vdd} 40n {vdd} 40.05n 0 48n 0 48.05n {vdd} 56n {vdd} 56.05n 0 64n 0 64.05n {vdd} 72n {vdd} 72.05n 0 227n 0 227.05n {vdd} 289n {vdd} 289.05n 0)
vpvt0  pvt0_s  0 pwl(0 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 32n 0 32.05n {vdd} 40n {vdd} 40.05n 0 48n 0 48.05n {vdd} 56n {vdd} 56.05n 0 64n 0 64.05n {vdd} 72n {vdd} 72.05n 0 237n 0 237.05n {vdd} 255n {vdd} 255.05n 0 263n 0 263.05n {vdd} 297n {vdd} 297.05n 0)
vacq5  acq5_s  0 pwl(0 0 152n 0 152.05n {vdd} 184n {vdd} 184.05n 0 245n 0 245.05n {vdd} 305n {vdd} 305.05n 0 317n 0 317.05n {vdd} 332n {vdd} 332.05n 0)
vacq4  acq4_s  0 pwl(0 0 135n 0 135.05n {vdd} 152n {vdd} 152.05n 0 162n 0 162.05n {vdd} 192n {vdd} 192.05n 0 245n 0 245.05n {vdd} 317n {vdd} 317.05n 0 332n 0 332.05n {vdd})
vacq3  acq3_s  0 pwl(0 0 121n 0 121.05n {vdd} 135n {vdd} 135.05n 0 144n 0 144.05n {vdd} 152n {vdd} 152.05n 0 162n 0 162.05n {vdd} 199n {vdd} 199.05n 0 245n 0 245.05n {vdd} 317n {vdd} 317.05n 0 332n 0 332.05n {vdd})
vacq2  acq2_s  0 pwl(0 0 107n 0 107.05n {vdd} 121n {vdd} 121.05n 0 128n 0 128.05n {vdd} 135n {vdd} 135.05n 0 144n 0 144.05n {vdd} 152n {vdd} 152.05n 0 162n 0 162.05n {vdd} 206n {vdd} 206.05n 0 245n 0 245.05n {vdd} 317n {vdd} 317.05n 0 332n 0 332.05n {vdd})
vacq1  acq1_s  0 pwl(0 0 93n 0 93.05n {vdd} 107n {vdd} 107.05n 0 114n 0 114.05n {vdd} 121n {vdd} 121.05n 0 128n 0 128.05n {vdd} 135n {vdd} 135.05n 0 144n 0 144.05n {vdd} 152n {vdd} 152.05n 0 162n 0 162.05n {vdd} 213n {vdd} 213.05n 0 245n 0 245.05n {vdd} 317n {vdd} 317.05n 0 332n 0 332.05n {vdd})
vacq0  acq0_s  0 pwl(0 0 86n 0 86.05n {vdd} 93n {vdd} 93.05n 0 100n 0 100.05n {vdd} 107n {vdd} 107.05n 0 114n 0 114.05n {vdd} 121n {vdd} 121.05n 0 128n 0 128.05n {vdd} 135n {vdd} 135.05n 0 144n 0 144.05n {vdd} 152n {vdd} 152.05n 0 170n 0 170.05n {vdd} 177n {vdd} 177.05n 0 184n 0 184.05n {vdd} 220n {vdd} 220.05n 0 245n 0 245.05n {vdd} 317n {vdd} 317.05n 0 332n 0 332.05n {vdd})
vtrklo trklo_s 0 pwl(0 0 177n 0 177.05n {vdd} 227n {vdd} 227.05n 0 245n 0 245.05n {vdd})
vtrkhi trkhi_s 0 pwl(0 0 177n 0 177.05n {vdd} 227n {vdd} 227.05n 0 245n 0 245.05n {vdd} 305n {vdd} 305.05n 0)
vdd    vdd     0 pwl(0 {vdd} 347n {vdd} 347.5n {vdd+0.05})

rpvt4  pvt4_s pvt4   1k
rpvt3  pvt3_s pvt3   1k
rpvt2  pvt2_s pvt2   1k
rpvt1  pvt1_s pvt1   1k
rpvt0  pvt0_s pvt0   1k
racq5  acq5_s acq5   1k
racq4  acq4_s acq4   1k
racq3  acq3_s acq3   1k
racq2  acq2_s acq2   1k
racq1  acq1_s acq1   1k
racq0  acq0_s acq0   1k
rtrk15 trkhi_s trk15  1k
rtrk14 trkhi_s trk14  1k
rtrk13 trkhi_s trk13  1k
rtrk12 trkhi_s trk12  1k
rtrk11 trkhi_s trk11  1k
rtrk10 trkhi_s trk10  1k
rtrk9  trkhi_s trk9   1k
rtrk8  trkhi_s trk8   1k
rtrk7  trklo_s trk7   1k
rtrk6  trklo_s trk6   1k
rtrk5  trklo_s trk5   1k
rtrk4  trklo_s trk4   1k
rtrk3  trklo_s trk3   1k
rtrk2  trklo_s trk2   1k
rtrk1  trklo_s trk1   1k
rtrk0  trklo_s trk0   1k

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(vss) v(pvt4) v(pvt3) v(pvt2) v(pvt1) v(pvt0) v(acq5) v(acq4) v(acq3) v(acq2) v(acq1) v(acq0)
save v(trk15) v(trk14) v(trk13) v(trk12) v(trk11) v(trk10) v(trk9) v(trk8) v(trk7) v(trk6) v(trk5) v(trk4) v(trk3) v(trk2) v(trk1) v(trk0)
save v(xdco.tail) v(xdco.tg) v(xdco.ref) v(xdco.fb) v(xdco.mir) v(xdco.vb) v(xdco.vr)
save v(xdco.xpvt0.a) v(xdco.xpvt0.b) v(xdco.xpvt0.gate) v(xdco.xpvt0.codeb)
save v(xdco.xpvt1.a) v(xdco.xpvt1.b) v(xdco.xpvt1.gate) v(xdco.xpvt1.codeb)
save v(xdco.xpvt2.a) v(xdco.xpvt2.b) v(xdco.xpvt2.gate) v(xdco.xpvt2.codeb)
save v(xdco.xpvt3.a) v(xdco.xpvt3.b) v(xdco.xpvt3.gate) v(xdco.xpvt3.codeb)
save v(xdco.xpvt4.a) v(xdco.xpvt4.b) v(xdco.xpvt4.gate) v(xdco.xpvt4.codeb)
save v(xdco.xacq0.a) v(xdco.xacq0.b) v(xdco.xacq0.gate) v(xdco.xacq0.codeb)
save v(xdco.xacq1.a) v(xdco.xacq1.b) v(xdco.xacq1.gate) v(xdco.xacq1.codeb)
save v(xdco.xacq2.a) v(xdco.xacq2.b) v(xdco.xacq2.gate) v(xdco.xacq2.codeb)
save v(xdco.xacq3.a) v(xdco.xacq3.b) v(xdco.xacq3.gate) v(xdco.xacq3.codeb)
save v(xdco.xacq4.a) v(xdco.xacq4.b) v(xdco.xacq4.gate) v(xdco.xacq4.codeb)
save v(xdco.xacq5.a) v(xdco.xacq5.b) v(xdco.xacq5.gate) v(xdco.xacq5.codeb)
save v(xdco.xtrk0.a) v(xdco.xtrk0.gate) v(xdco.xtrk1.a) v(xdco.xtrk1.gate) v(xdco.xtrk2.a) v(xdco.xtrk2.gate) v(xdco.xtrk3.a) v(xdco.xtrk3.gate)
save v(xdco.xtrk4.a) v(xdco.xtrk4.gate) v(xdco.xtrk5.a) v(xdco.xtrk5.gate) v(xdco.xtrk6.a) v(xdco.xtrk6.gate) v(xdco.xtrk7.a) v(xdco.xtrk7.gate)
save v(xdco.xtrk8.a) v(xdco.xtrk8.gate) v(xdco.xtrk9.a) v(xdco.xtrk9.gate) v(xdco.xtrk10.a) v(xdco.xtrk10.gate) v(xdco.xtrk11.a) v(xdco.xtrk11.gate)
save v(xdco.xtrk12.a) v(xdco.xtrk12.gate) v(xdco.xtrk13.a) v(xdco.xtrk13.gate) v(xdco.xtrk14.a) v(xdco.xtrk14.gate) v(xdco.xtrk15.a) v(xdco.xtrk15.gate)

* drain and source junction currents of every bank switch, forward positive
save @m.xdco.xpvt0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xpvt0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdco.xpvt1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xpvt1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs]
save @m.xdco.xpvt2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xpvt2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdco.xpvt3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xpvt3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs]
save @m.xdco.xpvt4.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xpvt4.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs]
save @m.xdco.xacq0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xacq0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdco.xacq1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xacq1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs]
save @m.xdco.xacq2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xacq2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdco.xacq3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xacq3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs]
save @m.xdco.xacq4.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xacq4.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdco.xacq5.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdco.xacq5.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs]
save @m.xdco.xtrk0.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk0.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrk1.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk1.xm1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrk2.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk2.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrk3.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk3.xm1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrk4.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk4.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrk5.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk5.xm1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrk6.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk6.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrk7.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk7.xm1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrk8.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk8.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrk9.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk9.xm1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrk10.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk10.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrk11.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk11.xm1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrk12.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk12.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrk13.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk13.xm1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrk14.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk14.xm1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrk15.xm1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrk15.xm1.msky130_fd_pr__pfet_01v8[ibs]

set pa = ( xdco.xpvt0.a xdco.xpvt1.a xdco.xpvt2.a xdco.xpvt3.a xdco.xpvt4.a )
set pb = ( xdco.xpvt0.b xdco.xpvt1.b xdco.xpvt2.b xdco.xpvt3.b xdco.xpvt4.b )
set pg = ( xdco.xpvt0.gate xdco.xpvt1.gate xdco.xpvt2.gate xdco.xpvt3.gate xdco.xpvt4.gate )
set pi = ( xdco.xpvt0.codeb xdco.xpvt1.codeb xdco.xpvt2.codeb xdco.xpvt3.codeb xdco.xpvt4.codeb )
set pc = ( pvt0 pvt1 pvt2 pvt3 pvt4 )
set aa = ( xdco.xacq0.a xdco.xacq1.a xdco.xacq2.a xdco.xacq3.a xdco.xacq4.a xdco.xacq5.a )
set ab = ( xdco.xacq0.b xdco.xacq1.b xdco.xacq2.b xdco.xacq3.b xdco.xacq4.b xdco.xacq5.b )
set ag = ( xdco.xacq0.gate xdco.xacq1.gate xdco.xacq2.gate xdco.xacq3.gate xdco.xacq4.gate xdco.xacq5.gate )
set ai = ( xdco.xacq0.codeb xdco.xacq1.codeb xdco.xacq2.codeb xdco.xacq3.codeb xdco.xacq4.codeb xdco.xacq5.codeb )
set ac = ( acq0 acq1 acq2 acq3 acq4 acq5 )
set ta = ( xdco.xtrk0.a xdco.xtrk1.a xdco.xtrk2.a xdco.xtrk3.a xdco.xtrk4.a xdco.xtrk5.a xdco.xtrk6.a xdco.xtrk7.a xdco.xtrk8.a xdco.xtrk9.a xdco.xtrk10.a xdco.xtrk11.a xdco.xtrk12.a xdco.xtrk13.a xdco.xtrk14.a xdco.xtrk15.a )
set tg = ( xdco.xtrk0.gate xdco.xtrk1.gate xdco.xtrk2.gate xdco.xtrk3.gate xdco.xtrk4.gate xdco.xtrk5.gate xdco.xtrk6.gate xdco.xtrk7.gate xdco.xtrk8.gate xdco.xtrk9.gate xdco.xtrk10.gate xdco.xtrk11.gate xdco.xtrk12.gate xdco.xtrk13.gate xdco.xtrk14.gate xdco.xtrk15.gate )
set tc = ( trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 )
tran 2.5p 372n 0 2.5p

* codes seen at the pins, against the nominal supply
let half = v(vdd)[0]/2
let pvt = 16*(v(pvt4) gt half) + 8*(v(pvt3) gt half) + 4*(v(pvt2) gt half) + 2*(v(pvt1) gt half) + (v(pvt0) gt half)
let acq = 32*(v(acq5) gt half) + 16*(v(acq4) gt half) + 8*(v(acq3) gt half) + 4*(v(acq2) gt half) + 2*(v(acq1) gt half) + (v(acq0) gt half)
let trk = 0
foreach pin $tc
  let trk = trk + (v($pin) gt half)
end

* largest junction current of each bank at each time point
define larger(s, d) s + (d - s)*(d gt s)
let jpvt = @m.xdco.xpvt0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jpvt = larger(jpvt, @m.xdco.xpvt0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jpvt = larger(jpvt, @m.xdco.xpvt0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jpvt = larger(jpvt, @m.xdco.xpvt1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jpvt = larger(jpvt, @m.xdco.xpvt1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jpvt = larger(jpvt, @m.xdco.xpvt2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jpvt = larger(jpvt, @m.xdco.xpvt2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jpvt = larger(jpvt, @m.xdco.xpvt3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jpvt = larger(jpvt, @m.xdco.xpvt3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jpvt = larger(jpvt, @m.xdco.xpvt4.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jpvt = larger(jpvt, @m.xdco.xpvt4.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jacq = @m.xdco.xacq0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jacq = larger(jacq, @m.xdco.xacq0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jacq = larger(jacq, @m.xdco.xacq0.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jacq = larger(jacq, @m.xdco.xacq1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jacq = larger(jacq, @m.xdco.xacq1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jacq = larger(jacq, @m.xdco.xacq2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jacq = larger(jacq, @m.xdco.xacq2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jacq = larger(jacq, @m.xdco.xacq3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jacq = larger(jacq, @m.xdco.xacq3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jacq = larger(jacq, @m.xdco.xacq4.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jacq = larger(jacq, @m.xdco.xacq4.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jacq = larger(jacq, @m.xdco.xacq5.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd])
let jacq = larger(jacq, @m.xdco.xacq5.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs])
let jtrk = @m.xdco.xtrk0.xm1.msky130_fd_pr__pfet_01v8[ibd]
let jtrk = larger(jtrk, @m.xdco.xtrk0.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk0.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk1.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk1.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk2.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk2.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk3.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk3.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk4.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk4.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk5.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk5.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk6.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk6.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk7.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk7.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk8.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk8.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk9.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk9.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk10.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk10.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk11.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk11.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk12.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk12.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk13.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk13.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk14.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk14.xm1.msky130_fd_pr__pfet_01v8[ibs])
let jtrk = larger(jtrk, @m.xdco.xtrk15.xm1.msky130_fd_pr__pfet_01v8[ibd])
let jtrk = larger(jtrk, @m.xdco.xtrk15.xm1.msky130_fd_pr__pfet_01v8[ibs])

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) v(vdd) pvt acq trk jpvt jacq jtrk

* thin-oxide stress: largest voltage across two terminals of one device
define across(x, y) vecmax(abs(x - y))
let stress = across(v(vdd), v(vss))
let k = 1
while k le 5
  let stress = larger(stress, across(v($pa[$&k]), v($pg[$&k])))
  let stress = larger(stress, across(v($pb[$&k]), v($pg[$&k])))
  let stress = larger(stress, across(v($pa[$&k]), v($pb[$&k])))
  let stress = larger(stress, across(v($pa[$&k]), v(vss)))
  let stress = larger(stress, across(v($pb[$&k]), v(vss)))
  let stress = larger(stress, across(v($pg[$&k]), v(vss)))
  let stress = larger(stress, across(v($pg[$&k]), v(vdd)))
  let stress = larger(stress, across(v($pg[$&k]), v($pi[$&k])))
  let stress = larger(stress, across(v($pi[$&k]), v(vdd)))
  let stress = larger(stress, across(v($pi[$&k]), v(vss)))
  let stress = larger(stress, across(v($pi[$&k]), v($pc[$&k])))
  let stress = larger(stress, across(v($pc[$&k]), v(vdd)))
  let stress = larger(stress, across(v($pc[$&k]), v(vss)))
  let k = k + 1
end
let k = 1
while k le 6
  let stress = larger(stress, across(v($aa[$&k]), v($ag[$&k])))
  let stress = larger(stress, across(v($ab[$&k]), v($ag[$&k])))
  let stress = larger(stress, across(v($aa[$&k]), v($ab[$&k])))
  let stress = larger(stress, across(v($aa[$&k]), v(vss)))
  let stress = larger(stress, across(v($ab[$&k]), v(vss)))
  let stress = larger(stress, across(v($ag[$&k]), v(vss)))
  let stress = larger(stress, across(v($ag[$&k]), v(vdd)))
  let stress = larger(stress, across(v($ag[$&k]), v($ai[$&k])))
  let stress = larger(stress, across(v($ai[$&k]), v(vdd)))
  let stress = larger(stress, across(v($ai[$&k]), v(vss)))
  let stress = larger(stress, across(v($ai[$&k]), v($ac[$&k])))
  let stress = larger(stress, across(v($ac[$&k]), v(vdd)))
  let stress = larger(stress, across(v($ac[$&k]), v(vss)))
  let k = k + 1
end
let k = 1
while k le 16
  let stress = larger(stress, across(v($ta[$&k]), v($tg[$&k])))
  let stress = larger(stress, across(v($ta[$&k]), v(vdd)))
  let stress = larger(stress, across(v($tg[$&k]), v(vdd)))
  let stress = larger(stress, across(v($tg[$&k]), v(vss)))
  let stress = larger(stress, across(v($tg[$&k]), v($tc[$&k])))
  let stress = larger(stress, across(v($tc[$&k]), v(vdd)))
  let stress = larger(stress, across(v($tc[$&k]), v(vss)))
  let k = k + 1
end
set hi = ( xdco.tail xdco.tail xdco.tg xdco.tg xdco.tg xdco.mir xdco.fb xdco.fb xdco.ref xdco.mir xdco.mir xdco.mir xdco.fb xdco.vr xdco.vr xdco.vr xdco.vr xdco.vb xdco.vb xdco.vb )
set lo = ( xdco.tg vss vss xdco.mir vdd vdd xdco.ref vss vss xdco.fb xdco.ref vss vdd xdco.mir vdd vss xdco.vb vdd xdco.tg vss )
let k = 1
while k le 20
  let stress = larger(stress, across(v($hi[$&k]), v($lo[$&k])))
  let k = k + 1
end
echo "stress_v = $&stress"
.endc

.end
