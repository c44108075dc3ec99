* ============================================================================
*  div_cml.sp             CML divide-by-two on the tank
* ============================================================================

.subckt div_cml inp inn ckv2 vdd vss

* ----------------------------------------------------------------------------
*  Tank coupling and clock bias
* ----------------------------------------------------------------------------

* The tank swings up to about vdd + 0.9 V, so the clock gates are AC-coupled
* and biased from vck to keep every thin-oxide device under 1.98 V.
xcp   inp      ckp           sky130_fd_pr__cap_mim_m3_1       w=7 l=7   $ 100 fF, 6x the clock gates
xcn   inn      ckn           sky130_fd_pr__cap_mim_m3_1       w=7 l=7
xrp   ckp      vck    vss    sky130_fd_pr__res_xhigh_po_0p35  l=5.5     $ 40 k, corner near 30 MHz
xrn   ckn      vck    vss    sky130_fd_pr__res_xhigh_po_0p35  l=5.5

* The latches have no tail. Each clock device is mirrored from xbias and
* steers its own current, because a tail costs 0.4 V that 1.71 V can't spare.
xrr   vdd      vck    vss    sky130_fd_pr__res_xhigh_po_0p35  l=3.6     $ 26 k, 40 uA
xbias vck      vck    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
*  Latch A, transparent while inn is high
* ----------------------------------------------------------------------------

xla   vdd      ap     vss    sky130_fd_pr__res_high_po_0p69   l=1.8     $ 1.4 k, 0.9 V swing
xlb   vdd      an     vss    sky130_fd_pr__res_high_po_0p69   l=1.8
xa1   an       bn     sa     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa2   ap       bp     sa     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa3   an       ap     ha     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa4   ap       an     ha     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa5   sa       ckn    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xa6   ha       ckp    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16

* ----------------------------------------------------------------------------
*  Latch B, transparent while inp is high
* ----------------------------------------------------------------------------

xlc   vdd      bp     vss    sky130_fd_pr__res_high_po_0p69   l=1.8
xld   vdd      bn     vss    sky130_fd_pr__res_high_po_0p69   l=1.8
xb1   bn       ap     sb     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb2   bp       an     sb     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb3   bn       bp     hb     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb4   bp       bn     hb     vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb5   sb       ckp    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xb6   hb       ckn    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16

* ----------------------------------------------------------------------------
*  CML to CMOS
* ----------------------------------------------------------------------------

* ckv2 is taken from latch B so that it moves just after the rising zero
* crossing of inp - inn, as CKV does.
xcc   bp       ca            sky130_fd_pr__cap_mim_m3_1       w=7 l=7   $ 100 fF, 4x the inverter
xrf   cb       ca     vss    sky130_fd_pr__res_xhigh_po_0p35  l=13.6    $ 100 k self-bias at the trip point
xi1   cb       ca     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xi2   cb       ca     vdd    vdd  sky130_fd_pr__pfet_01v8      w=14   l=0.15 nf=4  ad=2.03  as=3.04  pd=15.2  ps=22.8  $ strong pull-up evens the duty
xo1   ckv2     cb     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15 nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.2  $ 30 fF of counter input
xo2   ckv2     cb     vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=0.15 nf=4  ad=1.74  as=2.61  pd=13.2  ps=19.7

* ----------------------------------------------------------------------------
*  Wire load estimates, removed once drawn
* ----------------------------------------------------------------------------

cwp   inp      vss    3f                                                $ 25 um from the tank
cwn   inn      vss    3f
cwa   ckp      vss    1f
cwb   ckn      vss    1f
cw1   ap       vss    2f                                                $ latch to latch, 15 um
cw2   an       vss    2f
cw3   bp       vss    2f
cw4   bn       vss    2f
cw5   ckv2     vss    0.5f

.ends div_cml
