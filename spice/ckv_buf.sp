* ============================================================================
*  ckv_buf.sp             Tank to CMOS clock buffer
* ============================================================================

.subckt ckv_buf inp inn ckv vdd vss

* input coupling, about 8 fF on each tank side
xc1    inp    g1     sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5                                                   $ 27 fF
xc2    inn    g2     sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* self-biased input inverters
xm1    o1     g1     vss    vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 nf=1   ad=0.435  as=0.435  pd=3.58   ps=3.58
xm2    o1     g1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15 nf=2   ad=0.435  as=0.87   pd=3.58   ps=7.16
xr1    g1     o1     vss    sky130_fd_pr__res_xhigh_po_0p35 l=50                                              $ 370 k, corner 12 MHz
xm3    o2     g2     vss    vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 nf=1   ad=0.435  as=0.435  pd=3.58   ps=3.58
xm4    o2     g2     vdd    vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15 nf=2   ad=0.435  as=0.87   pd=3.58   ps=7.16
xr2    g2     o2     vss    sky130_fd_pr__res_xhigh_po_0p35 l=50

* Each tank side carries even harmonics that shift its own zero crossings.
* Weak cross-coupling makes o1 and o2 switch together on the difference.
xm5    o2     o1     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.3  nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm6    o2     o1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.3  nf=1   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm7    o1     o2     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.3  nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm8    o1     o2     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.3  nf=1   ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* output chain, ckv rises with outp - outn
xm9    x      o1     vss    vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 nf=1   ad=0.435  as=0.435  pd=3.58   ps=3.58
xm10   x      o1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15 nf=2   ad=0.435  as=0.87   pd=3.58   ps=7.16
xm11   y      x      vss    vss   sky130_fd_pr__nfet_01v8      w=5     l=0.15 nf=2   ad=0.725  as=1.45   pd=5.58   ps=11.16
xm12   y      x      vdd    vdd   sky130_fd_pr__pfet_01v8      w=12    l=0.15 nf=4   ad=1.74   as=2.61   pd=13.16  ps=19.74
xm13   ckv    y      vss    vss   sky130_fd_pr__nfet_01v8      w=12    l=0.15 nf=4   ad=1.74   as=2.61   pd=13.16  ps=19.74  $ 60 fF in under 40 ps
xm14   ckv    y      vdd    vdd   sky130_fd_pr__pfet_01v8      w=36    l=0.15 nf=12  ad=5.22   as=6.09   pd=39.48  ps=46.06

* wire load estimates, removed once drawn
cw1    g1     vss    1f
cw2    g2     vss    1f
cw3    x      vss    2f
cw4    y      vss    3f

.ends ckv_buf
