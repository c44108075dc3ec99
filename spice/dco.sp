* ============================================================================
*  dco.sp                 LC oscillator core and capacitor banks
* ============================================================================

* ----------------------------------------------------------------------------
*  PVT cell, one binary weight (mul = 2^k)
* ----------------------------------------------------------------------------

* The switch nodes sit at vb in both states, so a code change moves no DC
* level and no junction of the NMOS switch is forward-biased by the swing.

.subckt dco_pvt_cell p n code vb vdd vss mul=1

* switch driver, code high turns the switch on
* Both stages scale with the cell. A fast code edge couples through xm2 and
* xm3 onto codeb and on through xm4 and xm5 onto the gate, so xc5 loads codeb
* to keep those bumps, and the stress on the switch, under 1.98 V at 1.89 V.
* The gate falls over about 1 ns through a weak xm4, so the turn-off kick on
* the switch nodes recovers while it happens and the nodes stay above ground
* at 125 C. xc6 holds the off gate against the ripple that xm4 cannot.
xm2    codeb  code   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m={mul}
xm3    codeb  code   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1   ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m={mul}
xm4    gate   codeb  vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m={mul}  $ slow turn-off
xc6    gate   vss    sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 m={mul}                                               $ 30 fF, holds the off gate
xm5    gate   codeb  vdd    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   m={mul}
xc5    codeb  vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={mul}                                                   $ absorbs the code edge feedthrough

* capacitors and switch
xc1    p      a      sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 m={mul}                                             $ 56 fF a side
xc2    n      b      sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 m={mul}
xm1    a      gate   b      vss   sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15 nf=15  ad=4.949  as=4.949  pd=38.77  ps=38.77  m={mul}  $ 50 ohm at vb, Q near 55 when on

* bias
xr1    a      vb     vss    sky130_fd_pr__res_high_po w={0.35*mul} l=19                                         $ 20 k a unit, 1.5 ns
xr2    b      vb     vss    sky130_fd_pr__res_high_po w={0.35*mul} l=19

* wire load estimates, removed once drawn
cw1    a      vss    {1.5f*mul}
cw2    b      vss    {1.5f*mul}
cw3    gate   vss    {1.5f*mul}
cw4    codeb  vss    {0.5f*mul}

.ends dco_pvt_cell

* ----------------------------------------------------------------------------
*  Acquisition unit cell (mul = 2^k)
* ----------------------------------------------------------------------------

* Each side is a series divider of two 2 by 2 um plates, worth about four
* tracking cells, so the step ratio holds over the capacitor corners. The
* switch joins the two divider nodes, which sit at vb in both states.

.subckt dco_acq_cell p n code vb vdd vss mul=1

* switch driver, code high turns the switch on
xm2    codeb  code   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m={mul}
xm3    codeb  code   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1   ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m={mul}
xm4    gate   codeb  vss    vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   m={mul}
xm5    gate   codeb  vdd    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   m={mul}
xc5    codeb  vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={mul}                                                   $ absorbs the code edge feedthrough

* dividers and switch
xc1    p      a      sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={mul}
xc2    a      vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={mul}
xc3    n      b      sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={mul}
xc4    b      vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={mul}
xm1    a      gate   b      vss   sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15 nf=2   ad=1.305  as=1.305  pd=10.16  ps=10.16  m={mul}  $ 270 ohm at vb, Q near 65 when on

* divider bias
xr1    a      vb     vss    sky130_fd_pr__res_high_po w={0.35*mul} l=39                                         $ 40 k a unit, 0.9 ns
xr2    b      vb     vss    sky130_fd_pr__res_high_po w={0.35*mul} l=39

* wire load estimates, removed once drawn
cw1    a      vss    {0.8f*mul}
cw2    b      vss    {0.8f*mul}
cw3    gate   vss    {1f*mul}
cw4    codeb  vss    {0.5f*mul}

.ends dco_acq_cell

* ----------------------------------------------------------------------------
*  Tracking unit cell, single-ended
* ----------------------------------------------------------------------------

.subckt dco_trk_cell p code vdd vss

* switch driver
xm2    gate   code   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm3    gate   code   vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1   ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* divider, switch and bias
xc1    p      a      sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2    a      vdd    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4                                                  $ 1:5 divider
xm1    a      gate   vdd    vdd   sky130_fd_pr__pfet_01v8      w=8     l=0.15 nf=4   ad=1.16   as=1.74   pd=9.16   ps=13.74
xr1    a      vdd    vss    sky130_fd_pr__res_high_po_0p35 l=19                                                $ 20 k, 1 ns

* wire load estimates, removed once drawn
cw1    a      vss    0.8f
cw2    gate   vss    1f

.ends dco_trk_cell

* ----------------------------------------------------------------------------
*  Oscillator
* ----------------------------------------------------------------------------

.subckt dco outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ vdd vss

* cross-coupled pair
* The tank swings to vdd + 0.7 V, so the pair uses the 5 V device.
xm1    outp   outn   tail   vss   sky130_fd_pr__nfet_g5v0d10v5 w=400   l=0.5  nf=40  ad=100    as=105    pd=420    ps=441    $ gm 21 mS a side at tt
xm2    outn   outp   tail   vss   sky130_fd_pr__nfet_g5v0d10v5 w=400   l=0.5  nf=40  ad=100    as=105    pd=420    ps=441

* fixed tank capacitance
xc2    outp   outn   sky130_fd_pr__cap_mim_m3_1 w=19.86 l=19.86

* tail mirror, 1:64 from a diode outside the reference loop
xm3    tail   tg     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=1    nf=2   ad=1.45   as=2.9    pd=10.58  ps=21.16  m=64      $ 3.6 mA at tt
xm9    tg     tg     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=1    nf=2   ad=1.45   as=2.9    pd=10.58  ps=21.16
xm8    tg     mir    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=120   l=4    nf=12  ad=17.4   as=20.3   pd=123.5  ps=144.1  m=2       $ long, for supply rejection

* threshold-referenced current, Vgs of xm4 across xr2
* The negative temperature coefficient of xhigh_po cancels that of Vgs.
xm4    fb     ref    vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=1    nf=2   ad=1.45   as=2.9    pd=10.58  ps=21.16
xm5    mir    fb     ref    vss   sky130_fd_pr__nfet_01v8_lvt  w=40    l=1    nf=8   ad=5.8    as=7.25   pd=42.32  ps=52.9     $ low Vgs for headroom at 1.71 V
xm6    mir    mir    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=120   l=2    nf=12  ad=17.4   as=20.3   pd=123.5  ps=144.1
xm7    fb     mir    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=120   l=2    nf=12  ad=17.4   as=20.3   pd=123.5  ps=144.1
xr2    ref    vss    vss    sky130_fd_pr__res_xhigh_po_0p69 l=3.9                                              $ 12 k, 56 uA a branch
xr3    vdd    fb     vss    sky130_fd_pr__res_xhigh_po_0p35 l=175                                              $ start-up, 1.3 M

* wire load estimates, removed once drawn
cw1    outp   vss    45f
cw2    outn   vss    45f
cw3    tail   vss    8f

* bank switch bias
* vb sits one follower Vgs below vr, a mirrored reference current in a poly
* resistor. The switch has the same device and body bias as the follower, so
* its on-state overdrive stays near vdd - vr over process and temperature,
* and vb moves by only 4 mV for 50 mV of supply.
xm10   vr     mir    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=60    l=2    nf=6   ad=8.7    as=10.15  pd=63.8   ps=74.4      $ 28 uA at tt
xr4    vr     vss    vss    sky130_fd_pr__res_high_po w=0.35 l=42                                            $ 43 k, vr 1.15 V at tt
xc3    vr     vss    sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                              $ 2 pF, holds vr against kicks through xm11
xm11   vdd    vr     vb     vss   sky130_fd_pr__nfet_01v8_lvt  w=120   l=0.5  nf=24  ad=17.4   as=17.4   pd=139.2  ps=139.2     $ 3 mS against the bank's 10 pF
xm12   vb     tg     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=1    nf=2   ad=1.45   as=2.9    pd=10.58  ps=21.16  m=3 $ 170 uA, three copies of xm9
xc4    vb     vss    sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                              $ 2 pF against switching kicks
cw4    vb     vss    5f
cw5    vr     vss    2f

* PVT bank
xpvt4  outp outn pvt4 vb vdd vss dco_pvt_cell mul=16
xpvt3  outp outn pvt3 vb vdd vss dco_pvt_cell mul=8
xpvt2  outp outn pvt2 vb vdd vss dco_pvt_cell mul=4
xpvt1  outp outn pvt1 vb vdd vss dco_pvt_cell mul=2
xpvt0  outp outn pvt0 vb vdd vss dco_pvt_cell mul=1

* acquisition bank
xacq5  outp outn acq5 vb vdd vss dco_acq_cell mul=32
xacq4  outp outn acq4 vb vdd vss dco_acq_cell mul=16
xacq3  outp outn acq3 vb vdd vss dco_acq_cell mul=8
xacq2  outp outn acq2 vb vdd vss dco_acq_cell mul=4
xacq1  outp outn acq1 vb vdd vss dco_acq_cell mul=2
xacq0  outp outn acq0 vb vdd vss dco_acq_cell mul=1

* tracking bank, alternate sides
xtrk15 outn trk15 vdd vss dco_trk_cell
xtrk14 outp trk14 vdd vss dco_trk_cell
xtrk13 outn trk13 vdd vss dco_trk_cell
xtrk12 outp trk12 vdd vss dco_trk_cell
xtrk11 outn trk11 vdd vss dco_trk_cell
xtrk10 outp trk10 vdd vss dco_trk_cell
xtrk9  outn trk9  vdd vss dco_trk_cell
xtrk8  outp trk8  vdd vss dco_trk_cell
xtrk7  outn trk7  vdd vss dco_trk_cell
xtrk6  outp trk6  vdd vss dco_trk_cell
xtrk5  outn trk5  vdd vss dco_trk_cell
xtrk4  outp trk4  vdd vss dco_trk_cell
xtrk3  outn trk3  vdd vss dco_trk_cell
xtrk2  outp trk2  vdd vss dco_trk_cell
xtrk1  outn trk1  vdd vss dco_trk_cell
xtrk0  outp trk0  vdd vss dco_trk_cell

.ends dco
