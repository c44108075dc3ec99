* ============================================================================
*  div_cml.sp             CML divide-by-two on the tank
* ============================================================================

.subckt div_cml inp inn ckv2 vdd vss

* ----------------------------------------------------------------------------
*  Tank coupling and clock bias
* ----------------------------------------------------------------------------

* The tank swings up to about vdd + 0.9 V, so the clock gates are AC-coupled
* and biased from vck to keep every thin-oxide device under 1.98 V.
xcp   inp      ckp           sky130_fd_pr__cap_mim_m3_1       w=10 l=10 $ 200 fF, 6x the clock gates
xcn   inn      ckn           sky130_fd_pr__cap_mim_m3_1       w=10 l=10
xrp   ckp      vck    vss    sky130_fd_pr__res_xhigh_po_0p35  l=5.5     $ 40 k, corner near 30 MHz
xrn   ckn      vck    vss    sky130_fd_pr__res_xhigh_po_0p35  l=5.5

* The latches have no tail. Each clock device is mirrored from xbias and
* steers its own current, because a tail costs 0.4 V that 1.71 V can't spare.
* A clock device turns off only while the swing exceeds its own overdrive,
* so the diode runs at a low current density (7 uA/um). At 40 uA/um the
* overdrive passed 0.35 V at ff and 125 C, and the divider followed the tank.
xrr   vdd      vck    vss    sky130_fd_pr__res_xhigh_po_0p35  l=3.6     $ 26 k, 40 uA
xbias vck      vck    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15 nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.2

* ----------------------------------------------------------------------------
*  Latch A, transparent while inn is high
* ----------------------------------------------------------------------------

xla   vdd      ap     vss    sky130_fd_pr__res_high_po_0p69   l=1.8     $ 1.4 k, 0.9 V swing
xlb   vdd      an     vss    sky130_fd_pr__res_high_po_0p69   l=1.8
xa1   an       bn     sa     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa2   ap       bp     sa     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa3   an       ap     ha     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa4   ap       an     ha     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa5   sa       ckn    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ 1.3x the diode, 55 uA at rest
xa6   ha       ckp    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16

* ----------------------------------------------------------------------------
*  Latch B, transparent while inp is high
* ----------------------------------------------------------------------------

xlc   vdd      bp     vss    sky130_fd_pr__res_high_po_0p69   l=1.8
xld   vdd      bn     vss    sky130_fd_pr__res_high_po_0p69   l=1.8
xb1   bn       ap     sb     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb2   bp       an     sb     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb3   bn       bp     hb     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb4   bp       bn     hb     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb5   sb       ckp    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
xb6   hb       ckn    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16

* ----------------------------------------------------------------------------
*  CML to CMOS
* ----------------------------------------------------------------------------

* ckv2 is taken from latch B so that it moves just after the rising zero
* crossing of inp - inn, as CKV does.
xcc   bp       ca            sky130_fd_pr__cap_mim_m3_1       w=7 l=7   $ 100 fF, 4x the inverter
xrf   cb       ca     vss    sky130_fd_pr__res_xhigh_po_0p35  l=13.6    $ 100 k self-bias at the trip point
xi1   cb       ca     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xi2   cb       ca     vdd    vdd  sky130_fd_pr__pfet_01v8      w=14   l=0.15 nf=4  ad=2.03  as=3.04  pd=15.2  ps=22.8  $ strong pull-up evens the duty

* delay to the CKV rising edge
* ckv_buf is slower from the tank than this path, so without the chain ckv2
* led CKV by about 120 ps and the count word moved under the capture strobes.
* The chain adds about 155 ps at tt and puts ckv2 15 to 85 ps after CKV.
xd1   d1       cb     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
xd2   d1       cb     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 2.4x the NMOS, even edges
xd3   d2       d1     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
xd4   d2       d1     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xd5   d3       d2     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
xd6   d3       d2     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xd7   d4       d3     vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ fanout 5 into the driver
xd8   d4       d3     vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.5  l=0.15 nf=1  ad=0.73  as=0.73  pd=5.58  ps=5.58

* driver
xo1   ckv2     d4     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15 nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.2  $ 40 fF of counter input
xo2   ckv2     d4     vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=0.15 nf=4  ad=1.74  as=2.61  pd=13.2  ps=19.7

* ----------------------------------------------------------------------------
*  Wire load estimates, removed once drawn
* ----------------------------------------------------------------------------

cwp   inp      vss    3f                                                $ 25 um from the tank
cwn   inn      vss    3f
cwa   ckp      vss    1.5f
cwb   ckn      vss    1.5f
cw1   ap       vss    2f                                                $ latch to latch, 15 um
cw2   an       vss    2f
cw3   bp       vss    2f
cw4   bn       vss    2f
cw5   ckv2     vss    0.5f
cw6   d1       vss    0.3f                                              $ delay chain, 2 um a stage
cw7   d2       vss    0.3f
cw8   d3       vss    0.3f
cw9   d4       vss    0.3f

.ends div_cml
