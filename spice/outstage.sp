* ============================================================================
*  outstage.sp            Enable synchroniser, glitch-free gate, clock driver
* ============================================================================

* ----------------------------------------------------------------------------
*  Static latch, transparent while ck is high
* ----------------------------------------------------------------------------

.subckt outstage_latch d y z ck ckb vdd vss

* input gate
xt1   d        ck     x      vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xt2   d        ckb    x      vdd  sky130_fd_pr__pfet_01v8      w=0.75 l=0.15 nf=1  ad=0.217 as=0.217 pd=2.08  ps=2.08

* storage loop
xi1   y        x      vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xi2   y        x      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xi3   z        y      vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xi4   z        y      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xf1   z        ckb    x      vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xf2   z        ck     x      vdd  sky130_fd_pr__pfet_01v8      w=0.75 l=0.15 nf=1  ad=0.217 as=0.217 pd=2.08  ps=2.08

.ends outstage_latch

* ----------------------------------------------------------------------------
*  Output stage
* ----------------------------------------------------------------------------

.subckt outstage clk1g en clk_core vdd vss

* local clock phases
* Pull-ups are 2.5x the pull-downs here and in the driver to hold the duty.
xc1   ckb      clk1g  vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xc2   ckb      clk1g  vdd    vdd  sky130_fd_pr__pfet_01v8      w=5    l=0.15 nf=2  ad=0.725 as=1.45  pd=5.58  ps=11.2
xc3   ckd      ckb    vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xc4   ckd      ckb    vdd    vdd  sky130_fd_pr__pfet_01v8      w=5    l=0.15 nf=2  ad=0.725 as=1.45  pd=5.58  ps=11.2

* enable synchroniser, two flops on the falling edge of clk1g
xs1m  en     s1m    s1mz   ckd    ckb    vdd  vss  outstage_latch
xs1s  s1m    s1     s1z    ckb    ckd    vdd  vss  outstage_latch
xs2m  s1     s2m    s2mz   ckd    ckb    vdd  vss  outstage_latch
xs2s  s2m    s2     s2z    ckb    ckd    vdd  vss  outstage_latch

* glitch-free gate
* The latch is open only while clk1g is low, and the NAND takes ckd, the
* phase that closes it, so the gate is settled a half period before every
* clock edge that it lets through.
xgl   s2     gateb  gate   ckb    ckd    vdd  vss  outstage_latch
xg1   nclk     ckd    mid    vss  sky130_fd_pr__nfet_01v8      w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xg2   mid      gate   vss    vss  sky130_fd_pr__nfet_01v8      w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xg3   nclk     ckd    vdd    vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xg4   nclk     gate   vdd    vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* clock driver into 0.5 pF, fanout about 4 a stage
xa1   ba       nclk   vss    vss  sky130_fd_pr__nfet_01v8      w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xa2   ba       nclk   vdd    vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
xb1   bb       ba     vss    vss  sky130_fd_pr__nfet_01v8      w=10   l=0.15 nf=4  ad=1.45  as=2.17  pd=11.2  ps=16.7
xb2   bb       ba     vdd    vdd  sky130_fd_pr__pfet_01v8      w=28   l=0.15 nf=8  ad=4.06  as=5.07  pd=30.3  ps=37.9
xd1   clk_core bb     vss    vss  sky130_fd_pr__nfet_01v8      w=40   l=0.15 nf=10 ad=5.8   as=6.96  pd=42.9  ps=51.5
xd2   clk_core bb     vdd    vdd  sky130_fd_pr__pfet_01v8      w=100  l=0.15 nf=26 ad=14.5  as=15.6  pd=108   ps=116   $ 75 ps edges at tt

* wire load estimates, removed once drawn
cw1   ckb      vss    3f                                                $ clock phases to five latches
cw2   ckd      vss    3f
cw3   bb       vss    3f

.ends outstage
