* ============================================================================
*  tdc.sp                 Two-dimensional Vernier TDC
* ============================================================================

* ----------------------------------------------------------------------------
*  Comparator: clocked sense stage into an RS latch
* ----------------------------------------------------------------------------

.subckt tdc_cmp clk inp inn q vdd vss

* sense stage
xm1    tail    clk     vss     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ own tail, so that no comparator starves another
xm2    x1      inp     tail    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ row load against offset, weighed against the row load
xm3    x2      inn     tail    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4    setb    rstb    x1      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ latch devices set most of the offset
xm5    rstb    setb    x2      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6    setb    rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm7    rstb    setb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm8    setb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ reset within 150 ps for the bench's 300 ps conversions
xm9    rstb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* The inner nodes are reset too, so that no decision leaves a bias for the next.
xm10   x1      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11   x2      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND RS latch
xm12   q       setb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives one standard-cell input
xm13   q       qb      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14   q       setb    n1      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15   n1      qb      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16   qb      rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm17   qb      q       vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm18   qb      rstb    n2      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19   n2      q       vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw1    setb    vss  0.3f
cw2    rstb    vss  0.3f

.ends tdc_cmp

* ----------------------------------------------------------------------------
*  Line stages and buffers
* ----------------------------------------------------------------------------
* Each tap is a complementary pair from two inverter chains coupled tap by
* tap, so that both members switch together and cross at mid-supply.

.subckt tdc_fstage in inb out outb vdd vss
xm1n   out     in      vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ FREF stage, 6 D with its tap buffer
xm1p   out     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm3n   outb    inb     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm3p   outb    inb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm5n   out     outb    vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ coupling, a quarter of the line inverter
xm5p   out     outb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7n   outb    out     vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7p   outb    out     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tdc_fstage

.subckt tdc_cstage in inb out outb vdd vss
xm1n   out     in      vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ CKV tap, 5 D with its row buffers
xm1p   out     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm3n   outb    inb     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm3p   outb    inb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm5n   out     outb    vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ coupling, a quarter of the line inverter
xm5p   out     outb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7n   outb    out     vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7p   outb    out     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw1    out     vss  1.0f                    $ wire load estimate
cw2    outb    vss  1.0f
.ends tdc_cstage

.subckt tdc_tapbuf in out vdd vss
xm1n   mid     in      vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ light on the FREF line
xm1p   mid     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm3n   out     mid     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ fast edges into the comparators
xm3p   out     mid     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
.ends tdc_tapbuf

.subckt tdc_rowbuf in out vdd vss
xm1n   mid     in      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light on the CKV line
xm1p   mid     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xm3n   out     mid     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ fast edges into the comparators
xm3p   out     mid     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
.ends tdc_rowbuf

* ----------------------------------------------------------------------------
*  TDC
* ----------------------------------------------------------------------------

.subckt tdc fref ckv arm q95 q94 q93 q92 q91 q90 q89 q88 q87 q86 q85 q84 q83
+ q82 q81 q80 q79 q78 q77 q76 q75 q74 q73 q72 q71 q70 q69 q68 q67 q66 q65 q64
+ q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45
+ q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26
+ q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6
+ q5 q4 q3 q2 q1 q0 vdd vss

* FREF input stage
xfin   frb     fref    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfip   frb     fref    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfjn   frx     frb     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ drives both chains
xfjp   frx     frb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xfan   fpa0    frx     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfap   fpa0    frx     vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* The pass gate matches the delay of the inverter, so the two chains start in step.
xfbn   fpb0    vdd     frx     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfbp   fpb0    vss     frx     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* FREF line: two pre-stages, then taps 0 to 19
xfp0   fpa0 fpb0 fpa1 fpb1 vdd vss tdc_fstage
xfp1   fpa1 fpb1 fpa2 fpb2 vdd vss tdc_fstage
xf0    fpa2 fpb2 fa0 fb0 vdd vss tdc_fstage
xbn0   vss     fa0     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp0   vdd     fa0     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf1    fa0 fb0 fa1 fb1 vdd vss tdc_fstage
xbn1   vss     fb1     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp1   vdd     fb1     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf2    fa1 fb1 fa2 fb2 vdd vss tdc_fstage
xbn2   vss     fa2     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp2   vdd     fa2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf3    fa2 fb2 fa3 fb3 vdd vss tdc_fstage
xbn3   vss     fb3     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp3   vdd     fb3     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf4    fa3 fb3 fa4 fb4 vdd vss tdc_fstage
xbn4   vss     fa4     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp4   vdd     fa4     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf5    fa4 fb4 fa5 fb5 vdd vss tdc_fstage
xbn5   vss     fb5     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp5   vdd     fb5     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf6    fa5 fb5 fa6 fb6 vdd vss tdc_fstage
xbn6   vss     fa6     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp6   vdd     fa6     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf7    fa6 fb6 fa7 fb7 vdd vss tdc_fstage
xbn7   vss     fb7     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp7   vdd     fb7     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf8    fa7 fb7 fa8 fb8 vdd vss tdc_fstage
xbn8   vss     fa8     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp8   vdd     fa8     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf9    fa8 fb8 fa9 fb9 vdd vss tdc_fstage
xbn9   vss     fb9     vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp9   vdd     fb9     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf10   fa9 fb9 fa10 fb10 vdd vss tdc_fstage
xbn10  vss     fa10    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp10  vdd     fa10    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf11   fa10 fb10 fa11 fb11 vdd vss tdc_fstage
xbn11  vss     fb11    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp11  vdd     fb11    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf12   fa11 fb11 fa12 fb12 vdd vss tdc_fstage
xbn12  vss     fa12    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp12  vdd     fa12    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf13   fa12 fb12 fa13 fb13 vdd vss tdc_fstage
xbn13  vss     fb13    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp13  vdd     fb13    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf14   fa13 fb13 fa14 fb14 vdd vss tdc_fstage
xbn14  vss     fa14    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp14  vdd     fa14    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf15   fa14 fb14 fa15 fb15 vdd vss tdc_fstage
xbn15  vss     fb15    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp15  vdd     fb15    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf16   fa15 fb15 fa16 fb16 vdd vss tdc_fstage
xbn16  vss     fa16    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp16  vdd     fa16    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf17   fa16 fb16 fa17 fb17 vdd vss tdc_fstage
xbn17  vss     fb17    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp17  vdd     fb17    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf18   fa17 fb17 fa18 fb18 vdd vss tdc_fstage
xbn18  vss     fa18    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp18  vdd     fa18    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
xf19   fa18 fb18 fa19 fb19 vdd vss tdc_fstage
xbn19  vss     fb19    vss     vss  sky130_fd_pr__nfet_01v8  w=2.3   l=0.15  nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76  $ gate load on the other member, sized so that the FREF stage tracks the CKV tap
xbp19  vdd     fb19    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.7   l=0.15  nf=3 ad=0.9087 as=0.9087 pd=7.427 ps=7.427
cend1  fa19 vss 13.0f                  $ input of a further stage
cend2  fb19 vss 13.0f

* comparator clocks, one buffer a tap
xt0n   clk0    fb0     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt0p   clk0    fb0     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk0   clk0   vss 58f           $ wire, and 5 comparator clock loads that the tap lacks
xt1n   clk1    fa1     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt1p   clk1    fa1     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk1   clk1   vss 48f           $ wire, and 4 comparator clock loads that the tap lacks
xt2n   clk2    fb2     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt2p   clk2    fb2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk2   clk2   vss 38f           $ wire, and 3 comparator clock loads that the tap lacks
xt3n   clk3    fa3     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt3p   clk3    fa3     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk3   clk3   vss 28f           $ wire, and 2 comparator clock loads that the tap lacks
xt4n   clk4    fb4     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt4p   clk4    fb4     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk4   clk4   vss 8f
xt5n   clk5    fa5     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt5p   clk5    fa5     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk5   clk5   vss 8f
xt6n   clk6    fb6     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt6p   clk6    fb6     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk6   clk6   vss 8f
xt7n   clk7    fa7     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt7p   clk7    fa7     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk7   clk7   vss 8f
xt8n   clk8    fb8     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt8p   clk8    fb8     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk8   clk8   vss 8f
xt9n   clk9    fa9     vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt9p   clk9    fa9     vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk9   clk9   vss 8f
xt10n  clk10   fb10    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt10p  clk10   fb10    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk10  clk10  vss 8f
xt11n  clk11   fa11    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt11p  clk11   fa11    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk11  clk11  vss 8f
xt12n  clk12   fb12    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt12p  clk12   fb12    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk12  clk12  vss 8f
xt13n  clk13   fa13    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt13p  clk13   fa13    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk13  clk13  vss 8f
xt14n  clk14   fb14    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt14p  clk14   fb14    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk14  clk14  vss 8f
xt15n  clk15   fa15    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt15p  clk15   fa15    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk15  clk15  vss 8f
xt16n  clk16   fb16    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt16p  clk16   fb16    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk16  clk16  vss 18f           $ wire, and 1 comparator clock loads that the tap lacks
xt17n  clk17   fa17    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt17p  clk17   fa17    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk17  clk17  vss 28f           $ wire, and 2 comparator clock loads that the tap lacks
xt18n  clk18   fb18    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt18p  clk18   fb18    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk18  clk18  vss 38f           $ wire, and 3 comparator clock loads that the tap lacks
xt19n  clk19   fa19    vss     vss  sky130_fd_pr__nfet_01v8  w=6     l=0.15  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ from the falling member, so that its load slows the line as the CKV taps slow
xt19p  clk19   fa19    vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
cwk19  clk19  vss 48f           $ wire, and 4 comparator clock loads that the tap lacks

* CKV gate, stopped by arm
xcg1   cgb     ckv     cg1     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcg2   cg1     arm     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcg3   cgb     ckv     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcg4   cgb     arm     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcjn   cgx     cgb     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ drives both chains
xcjp   cgx     cgb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcan   cpa0    cgx     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcap   cpa0    cgx     vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcbn   cpb0    vdd     cgx     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcbp   cpb0    vss     cgx     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* CKV line: two pre-stages, then rows 0 to 5
xcp0   cpa0 cpb0 cpa1 cpb1 vdd vss tdc_cstage
xcp1   cpa1 cpb1 cpa2 cpb2 vdd vss tdc_cstage
xc0    cpa2 cpb2 ca0 cb0 vdd vss tdc_cstage
xc1    ca0 cb0 ca1 cb1 vdd vss tdc_cstage
xc2    ca1 cb1 ca2 cb2 vdd vss tdc_cstage
xc3    ca2 cb2 ca3 cb3 vdd vss tdc_cstage
xc4    ca3 cb3 ca4 cb4 vdd vss tdc_cstage
xc5    ca4 cb4 ca5 cb5 vdd vss tdc_cstage
cend3  ca5 vss 15.0f
cend4  cb5 vss 15.0f

* row buffers
xra0   ca0    ra0    vdd vss tdc_rowbuf
xrb0   cb0    rb0    vdd vss tdc_rowbuf
cwa0   ra0    vss 10.0f
cwb0   rb0    vss 10.0f
xra1   ca1    ra1    vdd vss tdc_rowbuf
xrb1   cb1    rb1    vdd vss tdc_rowbuf
cwa1   ra1    vss 10.0f
cwb1   rb1    vss 10.0f
xra2   ca2    ra2    vdd vss tdc_rowbuf
xrb2   cb2    rb2    vdd vss tdc_rowbuf
cwa2   ra2    vss 10.0f
cwb2   rb2    vss 10.0f
xra3   ca3    ra3    vdd vss tdc_rowbuf
xrb3   cb3    rb3    vdd vss tdc_rowbuf
cwa3   ra3    vss 10.0f
cwb3   rb3    vss 10.0f
xra4   ca4    ra4    vdd vss tdc_rowbuf
xrb4   cb4    rb4    vdd vss tdc_rowbuf
cwa4   ra4    vss 10.0f
cwb4   rb4    vss 10.0f
xra5   ca5    ra5    vdd vss tdc_rowbuf
xrb5   cb5    rb5    vdd vss tdc_rowbuf
cwa5   ra5    vss 10.0f
cwb5   rb5    vss 10.0f

* comparators: level k at FREF tap i and CKV row j, with k = 6 i - 5 j + 1
xq0    clk4   rb5  ra5  q0   vdd vss tdc_cmp
xq1    clk0   ra0  rb0  q1   vdd vss tdc_cmp
xq2    clk1   rb1  ra1  q2   vdd vss tdc_cmp
xq3    clk2   ra2  rb2  q3   vdd vss tdc_cmp
xq4    clk3   rb3  ra3  q4   vdd vss tdc_cmp
xq5    clk4   ra4  rb4  q5   vdd vss tdc_cmp
xq6    clk5   rb5  ra5  q6   vdd vss tdc_cmp
xq7    clk1   ra0  rb0  q7   vdd vss tdc_cmp
xq8    clk2   rb1  ra1  q8   vdd vss tdc_cmp
xq9    clk3   ra2  rb2  q9   vdd vss tdc_cmp
xq10   clk4   rb3  ra3  q10  vdd vss tdc_cmp
xq11   clk5   ra4  rb4  q11  vdd vss tdc_cmp
xq12   clk6   rb5  ra5  q12  vdd vss tdc_cmp
xq13   clk2   ra0  rb0  q13  vdd vss tdc_cmp
xq14   clk3   rb1  ra1  q14  vdd vss tdc_cmp
xq15   clk4   ra2  rb2  q15  vdd vss tdc_cmp
xq16   clk5   rb3  ra3  q16  vdd vss tdc_cmp
xq17   clk6   ra4  rb4  q17  vdd vss tdc_cmp
xq18   clk7   rb5  ra5  q18  vdd vss tdc_cmp
xq19   clk3   ra0  rb0  q19  vdd vss tdc_cmp
xq20   clk4   rb1  ra1  q20  vdd vss tdc_cmp
xq21   clk5   ra2  rb2  q21  vdd vss tdc_cmp
xq22   clk6   rb3  ra3  q22  vdd vss tdc_cmp
xq23   clk7   ra4  rb4  q23  vdd vss tdc_cmp
xq24   clk8   rb5  ra5  q24  vdd vss tdc_cmp
xq25   clk4   ra0  rb0  q25  vdd vss tdc_cmp
xq26   clk5   rb1  ra1  q26  vdd vss tdc_cmp
xq27   clk6   ra2  rb2  q27  vdd vss tdc_cmp
xq28   clk7   rb3  ra3  q28  vdd vss tdc_cmp
xq29   clk8   ra4  rb4  q29  vdd vss tdc_cmp
xq30   clk9   rb5  ra5  q30  vdd vss tdc_cmp
xq31   clk5   ra0  rb0  q31  vdd vss tdc_cmp
xq32   clk6   rb1  ra1  q32  vdd vss tdc_cmp
xq33   clk7   ra2  rb2  q33  vdd vss tdc_cmp
xq34   clk8   rb3  ra3  q34  vdd vss tdc_cmp
xq35   clk9   ra4  rb4  q35  vdd vss tdc_cmp
xq36   clk10  rb5  ra5  q36  vdd vss tdc_cmp
xq37   clk6   ra0  rb0  q37  vdd vss tdc_cmp
xq38   clk7   rb1  ra1  q38  vdd vss tdc_cmp
xq39   clk8   ra2  rb2  q39  vdd vss tdc_cmp
xq40   clk9   rb3  ra3  q40  vdd vss tdc_cmp
xq41   clk10  ra4  rb4  q41  vdd vss tdc_cmp
xq42   clk11  rb5  ra5  q42  vdd vss tdc_cmp
xq43   clk7   ra0  rb0  q43  vdd vss tdc_cmp
xq44   clk8   rb1  ra1  q44  vdd vss tdc_cmp
xq45   clk9   ra2  rb2  q45  vdd vss tdc_cmp
xq46   clk10  rb3  ra3  q46  vdd vss tdc_cmp
xq47   clk11  ra4  rb4  q47  vdd vss tdc_cmp
xq48   clk12  rb5  ra5  q48  vdd vss tdc_cmp
xq49   clk8   ra0  rb0  q49  vdd vss tdc_cmp
xq50   clk9   rb1  ra1  q50  vdd vss tdc_cmp
xq51   clk10  ra2  rb2  q51  vdd vss tdc_cmp
xq52   clk11  rb3  ra3  q52  vdd vss tdc_cmp
xq53   clk12  ra4  rb4  q53  vdd vss tdc_cmp
xq54   clk13  rb5  ra5  q54  vdd vss tdc_cmp
xq55   clk9   ra0  rb0  q55  vdd vss tdc_cmp
xq56   clk10  rb1  ra1  q56  vdd vss tdc_cmp
xq57   clk11  ra2  rb2  q57  vdd vss tdc_cmp
xq58   clk12  rb3  ra3  q58  vdd vss tdc_cmp
xq59   clk13  ra4  rb4  q59  vdd vss tdc_cmp
xq60   clk14  rb5  ra5  q60  vdd vss tdc_cmp
xq61   clk10  ra0  rb0  q61  vdd vss tdc_cmp
xq62   clk11  rb1  ra1  q62  vdd vss tdc_cmp
xq63   clk12  ra2  rb2  q63  vdd vss tdc_cmp
xq64   clk13  rb3  ra3  q64  vdd vss tdc_cmp
xq65   clk14  ra4  rb4  q65  vdd vss tdc_cmp
xq66   clk15  rb5  ra5  q66  vdd vss tdc_cmp
xq67   clk11  ra0  rb0  q67  vdd vss tdc_cmp
xq68   clk12  rb1  ra1  q68  vdd vss tdc_cmp
xq69   clk13  ra2  rb2  q69  vdd vss tdc_cmp
xq70   clk14  rb3  ra3  q70  vdd vss tdc_cmp
xq71   clk15  ra4  rb4  q71  vdd vss tdc_cmp
xq72   clk16  rb5  ra5  q72  vdd vss tdc_cmp
xq73   clk12  ra0  rb0  q73  vdd vss tdc_cmp
xq74   clk13  rb1  ra1  q74  vdd vss tdc_cmp
xq75   clk14  ra2  rb2  q75  vdd vss tdc_cmp
xq76   clk15  rb3  ra3  q76  vdd vss tdc_cmp
xq77   clk16  ra4  rb4  q77  vdd vss tdc_cmp
xq78   clk17  rb5  ra5  q78  vdd vss tdc_cmp
xq79   clk13  ra0  rb0  q79  vdd vss tdc_cmp
xq80   clk14  rb1  ra1  q80  vdd vss tdc_cmp
xq81   clk15  ra2  rb2  q81  vdd vss tdc_cmp
xq82   clk16  rb3  ra3  q82  vdd vss tdc_cmp
xq83   clk17  ra4  rb4  q83  vdd vss tdc_cmp
xq84   clk18  rb5  ra5  q84  vdd vss tdc_cmp
xq85   clk14  ra0  rb0  q85  vdd vss tdc_cmp
xq86   clk15  rb1  ra1  q86  vdd vss tdc_cmp
xq87   clk16  ra2  rb2  q87  vdd vss tdc_cmp
xq88   clk17  rb3  ra3  q88  vdd vss tdc_cmp
xq89   clk18  ra4  rb4  q89  vdd vss tdc_cmp
xq90   clk19  rb5  ra5  q90  vdd vss tdc_cmp
xq91   clk15  ra0  rb0  q91  vdd vss tdc_cmp
xq92   clk16  rb1  ra1  q92  vdd vss tdc_cmp
xq93   clk17  ra2  rb2  q93  vdd vss tdc_cmp
xq94   clk18  rb3  ra3  q94  vdd vss tdc_cmp
xq95   clk19  ra4  rb4  q95  vdd vss tdc_cmp

.ends tdc
