dco bank-edge codes in one transient

* ============================================================================
*  dco.sp                 Oscillator bank-edge bench
* ============================================================================

* One transient steps through the codes below at the temperature that the run
* sets, and benches/dco.py takes the frequencies from wave.txt. Each code is
* held long enough for the switch nodes to settle (6 to 18 ns, longest after
* PVT carries) and measured over the last 3 ns of its hold, after a 20 ns start.
*
* Codes measured (pvt acq trk), H = acq 0 trk 0, L = acq 63 trk 16:
*   PVT pairs 0-1, 1-2, 3-4, 7-8, 15-16 and 30-31, so every binary carry and
*   both ends: H at pvt 0 1 2 3 4 7 8 15 16 30 31, L at pvt 0 1 3 7 15 30 31.
*   Acquisition pairs at pvt 16: 0-1, 1-2, 3-4, 7-8, 15-16, 31-32 and 62-63:
*   trk 0 at acq 0 1 2 3 4 7 8 15 16 31 32 62 63, trk 16 at acq 0 1 3 7 15 31 62.
* The sixteen tracking inputs move together, so a tracking step is the mean of
* the sixteen cells.

.include ../spice/coil.sp
.include ../spice/dco.sp
.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp

* ----------------------------------------------------------------------------
*  Oscillator and its loads
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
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
*  Codes, 50 ps edges behind 1 kOhm like a standard-cell output
* ----------------------------------------------------------------------------

vpvt4  pvt4_s 0 pwl(0 0 127n 0 127.05n {vdd})
vpvt3  pvt3_s 0 pwl(0 0 98n 0 98.05n {vdd} 127n {vdd} 127.05n 0 271n 0 271.05n {vdd})
vpvt2  pvt2_s 0 pwl(0 0 71n 0 71.05n {vdd} 98n {vdd} 98.05n 0 108n 0 108.05n {vdd} 127n {vdd} 127.05n 0 271n 0 271.05n {vdd})
vpvt1  pvt1_s 0 pwl(0 0 44n 0 44.05n {vdd} 71n {vdd} 71.05n 0 81n 0 81.05n {vdd} 98n {vdd} 98.05n 0 108n 0 108.05n {vdd} 127n {vdd} 127.05n 0 271n 0 271.05n {vdd})
vpvt0  pvt0_s 0 pwl(0 0 27n 0 27.05n {vdd} 44n {vdd} 44.05n 0 54n 0 54.05n {vdd} 71n {vdd} 71.05n 0 81n 0 81.05n {vdd} 98n {vdd} 98.05n 0 108n 0 108.05n {vdd} 127n {vdd} 127.05n 0 288n 0 288.05n {vdd})
vacq5  acq5_s 0 pwl(0 0 20n 0 20.05n {vdd} 37n {vdd} 37.05n 0 64n 0 64.05n {vdd} 71n {vdd} 71.05n 0 91n 0 91.05n {vdd} 98n {vdd} 98.05n 0 120n 0 120.05n {vdd} 127n {vdd} 127.05n 0 244n 0 244.05n {vdd} 271n {vdd} 271.05n 0 281n 0 281.05n {vdd} 298n {vdd} 298.05n 0)
vacq4  acq4_s 0 pwl(0 0 20n 0 20.05n {vdd} 37n {vdd} 37.05n 0 64n 0 64.05n {vdd} 71n {vdd} 71.05n 0 91n 0 91.05n {vdd} 98n {vdd} 98.05n 0 120n 0 120.05n {vdd} 127n {vdd} 127.05n 0 224n 0 224.05n {vdd} 244n {vdd} 244.05n 0 251n 0 251.05n {vdd} 271n {vdd} 271.05n 0 281n 0 281.05n {vdd} 298n {vdd} 298.05n 0)
vacq3  acq3_s 0 pwl(0 0 20n 0 20.05n {vdd} 37n {vdd} 37.05n 0 64n 0 64.05n {vdd} 71n {vdd} 71.05n 0 91n 0 91.05n {vdd} 98n {vdd} 98.05n 0 120n 0 120.05n {vdd} 127n {vdd} 127.05n 0 204n 0 204.05n {vdd} 224n {vdd} 224.05n 0 231n 0 231.05n {vdd} 244n {vdd} 244.05n 0 251n 0 251.05n {vdd} 271n {vdd} 271.05n 0 281n 0 281.05n {vdd} 298n {vdd} 298.05n 0)
vacq2  acq2_s 0 pwl(0 0 20n 0 20.05n {vdd} 37n {vdd} 37.05n 0 64n 0 64.05n {vdd} 71n {vdd} 71.05n 0 91n 0 91.05n {vdd} 98n {vdd} 98.05n 0 120n 0 120.05n {vdd} 127n {vdd} 127.05n 0 184n 0 184.05n {vdd} 204n {vdd} 204.05n 0 211n 0 211.05n {vdd} 224n {vdd} 224.05n 0 231n 0 231.05n {vdd} 244n {vdd} 244.05n 0 251n 0 251.05n {vdd} 271n {vdd} 271.05n 0 281n 0 281.05n {vdd} 298n {vdd} 298.05n 0)
vacq1  acq1_s 0 pwl(0 0 20n 0 20.05n {vdd} 37n {vdd} 37.05n 0 64n 0 64.05n {vdd} 71n {vdd} 71.05n 0 91n 0 91.05n {vdd} 98n {vdd} 98.05n 0 120n 0 120.05n {vdd} 127n {vdd} 127.05n 0 164n 0 164.05n {vdd} 184n {vdd} 184.05n 0 191n 0 191.05n {vdd} 204n {vdd} 204.05n 0 211n 0 211.05n {vdd} 224n {vdd} 224.05n 0 231n 0 231.05n {vdd} 244n {vdd} 244.05n 0 251n 0 251.05n {vdd} 271n {vdd} 271.05n 0 281n 0 281.05n {vdd} 298n {vdd} 298.05n 0)
vacq0  acq0_s 0 pwl(0 0 20n 0 20.05n {vdd} 37n {vdd} 37.05n 0 64n 0 64.05n {vdd} 71n {vdd} 71.05n 0 91n 0 91.05n {vdd} 98n {vdd} 98.05n 0 120n 0 120.05n {vdd} 127n {vdd} 127.05n 0 151n 0 151.05n {vdd} 164n {vdd} 164.05n 0 171n 0 171.05n {vdd} 184n {vdd} 184.05n 0 191n 0 191.05n {vdd} 204n {vdd} 204.05n 0 211n 0 211.05n {vdd} 224n {vdd} 224.05n 0 231n 0 231.05n {vdd} 244n {vdd} 244.05n 0 264n 0 264.05n {vdd} 271n {vdd} 271.05n 0 281n 0 281.05n {vdd} 298n {vdd} 298.05n 0)
vtrk   trk_s 0 pwl(0 0 20n 0 20.05n {vdd} 37n {vdd} 37.05n 0 64n 0 64.05n {vdd} 71n {vdd} 71.05n 0 91n 0 91.05n {vdd} 98n {vdd} 98.05n 0 120n 0 120.05n {vdd} 127n {vdd} 127.05n 0 145n 0 145.05n {vdd} 158n {vdd} 158.05n 0 178n 0 178.05n {vdd} 184n {vdd} 184.05n 0 198n 0 198.05n {vdd} 204n {vdd} 204.05n 0 218n 0 218.05n {vdd} 224n {vdd} 224.05n 0 238n 0 238.05n {vdd} 244n {vdd} 244.05n 0 258n 0 258.05n {vdd} 264n {vdd} 264.05n 0 281n 0 281.05n {vdd} 298n {vdd} 298.05n 0)

rpvt4  pvt4_s pvt4 1k
rpvt3  pvt3_s pvt3 1k
rpvt2  pvt2_s pvt2 1k
rpvt1  pvt1_s pvt1 1k
rpvt0  pvt0_s pvt0 1k
racq5  acq5_s acq5 1k
racq4  acq4_s acq4 1k
racq3  acq3_s acq3 1k
racq2  acq2_s acq2 1k
racq1  acq1_s acq1 1k
racq0  acq0_s acq0 1k
rtrk15 trk_s trk15 1k
rtrk14 trk_s trk14 1k
rtrk13 trk_s trk13 1k
rtrk12 trk_s trk12 1k
rtrk11 trk_s trk11 1k
rtrk10 trk_s trk10 1k
rtrk9  trk_s trk9 1k
rtrk8  trk_s trk8 1k
rtrk7  trk_s trk7 1k
rtrk6  trk_s trk6 1k
rtrk5  trk_s trk5 1k
rtrk4  trk_s trk4 1k
rtrk3  trk_s trk3 1k
rtrk2  trk_s trk2 1k
rtrk1  trk_s trk1 1k
rtrk0  trk_s trk0 1k

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(vss) v(pvt4) v(pvt3) v(pvt2) v(pvt1) v(pvt0) v(acq5) v(acq4) v(acq3) v(acq2) v(acq1) v(acq0) v(trk15) v(trk14) v(trk13) v(trk12) v(trk11) v(trk10) v(trk9) v(trk8) v(trk7) v(trk6) v(trk5) v(trk4) v(trk3) v(trk2) v(trk1) v(trk0)
save v(xdco.tail) v(xdco.tg) v(xdco.ref) v(xdco.fb) v(xdco.mir)
save v(xdco.xpvt0.a) v(xdco.xpvt0.b) v(xdco.xpvt0.gate)
save v(xdco.xpvt1.a) v(xdco.xpvt1.b) v(xdco.xpvt1.gate)
save v(xdco.xpvt2.a) v(xdco.xpvt2.b) v(xdco.xpvt2.gate)
save v(xdco.xpvt3.a) v(xdco.xpvt3.b) v(xdco.xpvt3.gate)
save v(xdco.xpvt4.a) v(xdco.xpvt4.b) v(xdco.xpvt4.gate)
save v(xdco.xacq0.a) v(xdco.xacq0.b) v(xdco.xacq0.gate)
save v(xdco.xacq1.a) v(xdco.xacq1.b) v(xdco.xacq1.gate)
save v(xdco.xacq2.a) v(xdco.xacq2.b) v(xdco.xacq2.gate)
save v(xdco.xacq3.a) v(xdco.xacq3.b) v(xdco.xacq3.gate)
save v(xdco.xacq4.a) v(xdco.xacq4.b) v(xdco.xacq4.gate)
save v(xdco.xacq5.a) v(xdco.xacq5.b) v(xdco.xacq5.gate)
save v(xdco.xtrk0.a) v(xdco.xtrk0.gate) v(xdco.xtrk1.a) v(xdco.xtrk1.gate) v(xdco.xtrk2.a) v(xdco.xtrk2.gate) v(xdco.xtrk3.a) v(xdco.xtrk3.gate)
save v(xdco.xtrk4.a) v(xdco.xtrk4.gate) v(xdco.xtrk5.a) v(xdco.xtrk5.gate) v(xdco.xtrk6.a) v(xdco.xtrk6.gate) v(xdco.xtrk7.a) v(xdco.xtrk7.gate)
save v(xdco.xtrk8.a) v(xdco.xtrk8.gate) v(xdco.xtrk9.a) v(xdco.xtrk9.gate) v(xdco.xtrk10.a) v(xdco.xtrk10.gate) v(xdco.xtrk11.a) v(xdco.xtrk11.gate)
save v(xdco.xtrk12.a) v(xdco.xtrk12.gate) v(xdco.xtrk13.a) v(xdco.xtrk13.gate) v(xdco.xtrk14.a) v(xdco.xtrk14.gate) v(xdco.xtrk15.a) v(xdco.xtrk15.gate)
set pa = ( xdco.xpvt0.a xdco.xpvt1.a xdco.xpvt2.a xdco.xpvt3.a xdco.xpvt4.a )
set pb = ( xdco.xpvt0.b xdco.xpvt1.b xdco.xpvt2.b xdco.xpvt3.b xdco.xpvt4.b )
set pg = ( xdco.xpvt0.gate xdco.xpvt1.gate xdco.xpvt2.gate xdco.xpvt3.gate xdco.xpvt4.gate )
set pc = ( pvt0 pvt1 pvt2 pvt3 pvt4 )
set aa = ( xdco.xacq0.a xdco.xacq1.a xdco.xacq2.a xdco.xacq3.a xdco.xacq4.a xdco.xacq5.a )
set ab = ( xdco.xacq0.b xdco.xacq1.b xdco.xacq2.b xdco.xacq3.b xdco.xacq4.b xdco.xacq5.b )
set ag = ( xdco.xacq0.gate xdco.xacq1.gate xdco.xacq2.gate xdco.xacq3.gate xdco.xacq4.gate xdco.xacq5.gate )
set ac = ( acq0 acq1 acq2 acq3 acq4 acq5 )
set ta = ( xdco.xtrk0.a xdco.xtrk1.a xdco.xtrk2.a xdco.xtrk3.a xdco.xtrk4.a xdco.xtrk5.a xdco.xtrk6.a xdco.xtrk7.a xdco.xtrk8.a xdco.xtrk9.a xdco.xtrk10.a xdco.xtrk11.a xdco.xtrk12.a xdco.xtrk13.a xdco.xtrk14.a xdco.xtrk15.a )
set tg = ( xdco.xtrk0.gate xdco.xtrk1.gate xdco.xtrk2.gate xdco.xtrk3.gate xdco.xtrk4.gate xdco.xtrk5.gate xdco.xtrk6.gate xdco.xtrk7.gate xdco.xtrk8.gate xdco.xtrk9.gate xdco.xtrk10.gate xdco.xtrk11.gate xdco.xtrk12.gate xdco.xtrk13.gate xdco.xtrk14.gate xdco.xtrk15.gate )
set tc = ( trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 )
tran 2.5p 305n 0 2.5p

* codes seen at the pins
let half = v(vdd)/2
let pvt = 16*(v(pvt4) gt half) + 8*(v(pvt3) gt half) + 4*(v(pvt2) gt half) + 2*(v(pvt1) gt half) + (v(pvt0) gt half)
let acq = 32*(v(acq5) gt half) + 16*(v(acq4) gt half) + 8*(v(acq3) gt half) + 4*(v(acq2) gt half) + 2*(v(acq1) gt half) + (v(acq0) gt half)
let trk = 0
foreach pin $tc
  let trk = trk + (v($pin) gt half)
end
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) pvt acq trk

* thin-oxide stress: largest voltage across two terminals of one device
define across(x, y) vecmax(abs(x - y))
define larger(s, d) s + (d - s)*(d gt s)
let stress = across(v(vdd), v(vss))
let k = 1
while k le 5
  let stress = larger(stress, across(v($pa[$&k]), v($pg[$&k])))
  let stress = larger(stress, across(v($pa[$&k]), v($pb[$&k])))
  let stress = larger(stress, across(v($pa[$&k]), v(vdd)))
  let stress = larger(stress, across(v($pb[$&k]), v($pg[$&k])))
  let stress = larger(stress, across(v($pb[$&k]), v(vdd)))
  let stress = larger(stress, across(v($pg[$&k]), v(vdd)))
  let stress = larger(stress, across(v($pg[$&k]), v(vss)))
  let stress = larger(stress, across(v($pg[$&k]), v($pc[$&k])))
  let stress = larger(stress, across(v($pc[$&k]), v(vdd)))
  let stress = larger(stress, across(v($pc[$&k]), v(vss)))
  let k = k + 1
end
let k = 1
while k le 6
  let stress = larger(stress, across(v($aa[$&k]), v($ag[$&k])))
  let stress = larger(stress, across(v($aa[$&k]), v(vdd)))
  let stress = larger(stress, across(v($ab[$&k]), v($ag[$&k])))
  let stress = larger(stress, across(v($ab[$&k]), v(vdd)))
  let stress = larger(stress, across(v($ag[$&k]), v(vdd)))
  let stress = larger(stress, across(v($ag[$&k]), v(vss)))
  let stress = larger(stress, across(v($ag[$&k]), v($ac[$&k])))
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
set hi = ( xdco.tail xdco.tail xdco.tg xdco.tg xdco.tg xdco.mir xdco.fb xdco.fb xdco.ref xdco.mir xdco.mir xdco.mir xdco.fb )
set lo = ( xdco.tg vss vss xdco.mir vdd vdd xdco.ref vss vss xdco.fb xdco.ref vss vdd )
let k = 1
while k le 13
  let stress = larger(stress, across(v($hi[$&k]), v($lo[$&k])))
  let k = k + 1
end
echo "stress_v = $&stress"
.endc

.end
