* ============================================================================
*  tdc.sp                 Two-dimensional Vernier TDC
* ============================================================================

* ----------------------------------------------------------------------------
*  Comparator: clocked sense stage into an RS latch
* ----------------------------------------------------------------------------

.subckt tdc_cmp clk tail inp inn q vdd vss

* sense stage, tail shared along the FREF tap
xm1    x1      inp     tail    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ narrow, to keep kickback and load off the CKV line
xm2    x2      inn     tail    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xm3    setb    rstb    x1      vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  nf=1 ad=0.1856  as=0.1856  pd=1.86   ps=1.86    $ wider than the inputs for a fast regeneration
xm4    rstb    setb    x2      vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  nf=1 ad=0.1856  as=0.1856  pd=1.86   ps=1.86  
xm5    setb    rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xm6    rstb    setb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xm7    setb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xm8    rstb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
* The inner nodes are reset too, so that no decision leaves a bias for the next.
xm17   x1      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xm18   x2      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  

* NAND RS latch
xm9    q       setb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  nf=1 ad=0.1856  as=0.1856  pd=1.86   ps=1.86    $ drives one standard-cell input
xm10   q       qb      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  nf=1 ad=0.1856  as=0.1856  pd=1.86   ps=1.86  
xm11   q       setb    n1      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  
xm12   n1      qb      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  
xm13   qb      rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  nf=1 ad=0.1856  as=0.1856  pd=1.86   ps=1.86  
xm14   qb      q       vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  nf=1 ad=0.1856  as=0.1856  pd=1.86   ps=1.86  
xm15   qb      rstb    n2      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  
xm16   n2      q       vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  

* wire load estimates
cw1    setb    vss  0.3f
cw2    rstb    vss  0.3f

.ends tdc_cmp

* ----------------------------------------------------------------------------
*  Line stages
* ----------------------------------------------------------------------------

.subckt tdc_fstage in mid out vdd vss
xm1    mid     in      vss     vss  sky130_fd_pr__nfet_01v8  w=3.5   l=0.15  nf=2 ad=0.5075  as=1.015   pd=4.08   ps=8.16    $ both inverters at equal effort, 8 D a stage
xm2    mid     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=7     l=0.15  nf=4 ad=1.015   as=1.5225  pd=8.16   ps=12.24 
xm3    out     mid     vss     vss  sky130_fd_pr__nfet_01v8  w=7.5   l=0.15  nf=4 ad=1.0875  as=1.6312  pd=8.66   ps=12.99 
xm4    out     mid     vdd     vdd  sky130_fd_pr__pfet_01v8  w=15    l=0.15  nf=8 ad=2.175   as=2.7188  pd=17.32  ps=21.65 
cw1    out     vss  8.0f                    $ wire load estimate, one tap column
.ends tdc_fstage

.subckt tdc_cpair in inb out outb vdd vss
xm1    out     in      vss     vss  sky130_fd_pr__nfet_01v8  w=1.99  l=0.15  nf=2 ad=0.2885  as=0.5771  pd=2.57   ps=5.14    $ 7 D a tap
xm2    out     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.98  l=0.15  nf=3 ad=0.9628  as=0.9628  pd=7.8    ps=7.8     $ P to N ratio sets the step's tracking over corners
xm3    outb    inb     vss     vss  sky130_fd_pr__nfet_01v8  w=1.99  l=0.15  nf=2 ad=0.2885  as=0.5771  pd=2.57   ps=5.14  
xm4    outb    inb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.98  l=0.15  nf=3 ad=0.9628  as=0.9628  pd=7.8    ps=7.8   
* coupling keeps the pair complementary, so that every tap crosses at mid-supply
xm5    out     outb    vss     vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  nf=1 ad=0.1856  as=0.1856  pd=1.86   ps=1.86    $ about a fifth of the line inverter
xm6    out     outb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  nf=1 ad=0.435   as=0.435   pd=3.58   ps=3.58  
xm7    outb    out     vss     vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  nf=1 ad=0.1856  as=0.1856  pd=1.86   ps=1.86  
xm8    outb    out     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  nf=1 ad=0.435   as=0.435   pd=3.58   ps=3.58  
cw1    out     vss  10.0f                   $ wire load estimate, one tap row
cw2    outb    vss  10.0f                   $ wire load estimate, one tap row
.ends tdc_cpair

* ----------------------------------------------------------------------------
*  FREF replica of the retimer's input
* ----------------------------------------------------------------------------

* Device for device the retimer's retimer_latch (spice/retimer.sp), so that
* its write time moves with the retimer's over the corners. A test compares
* the two.
.subckt tdc_fref_latch d db en q qb vdd vss

* cross-coupled pair, regenerates while en is low
xn1    q      qb     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68   $ lvt keeps the loop gain at mid-supply
xp1    q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16   $ sets the rising output
xn2    qb     q      vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68
xp2    qb     q      vdd    vdd  sky130_fd_pr__pfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16

* write pull-downs, open while en is high
xn3    qb     en     s      vss  sky130_fd_pr__nfet_01v8    w=3     l=0.15  nf=2  ad=0.435  as=0.87   pd=3.58  ps=7.16   $ two in series beat the 2.5 um pull-up
xn4    s      d      vss    vss  sky130_fd_pr__nfet_01v8    w=3     l=0.15  nf=2  ad=0.435  as=0.87   pd=3.58  ps=7.16
xn5    q      en     r      vss  sky130_fd_pr__nfet_01v8    w=3     l=0.15  nf=2  ad=0.435  as=0.87   pd=3.58  ps=7.16
xn6    r      db     vss    vss  sky130_fd_pr__nfet_01v8    w=3     l=0.15  nf=2  ad=0.435  as=0.87   pd=3.58  ps=7.16

* wire load estimates
cwq    q      vss    0.5f
cwqb   qb     vss    0.5f

.ends tdc_fref_latch

* FREF reaches the TDC through the retimer's own input path, so that the
* TDC's level 0 reads CKV at the retimer's decision point. The latch is held
* open, and qb falls through the same write stack that the retimer's master
* must pull down before CKV closes it.
.subckt tdc_fref_replica fref frefd vdd vss

* input inverter as in the retimer
xnfr   frefb   fref    vss     vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1 ad=0.1885  as=0.1885  pd=1.88   ps=1.88  
xpfr   frefb   fref    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1 ad=0.377   as=0.377   pd=3.18   ps=3.18  

* master, always open
xlat   fref    frefb   vdd     q    qb     vdd vss  tdc_fref_latch

* the second master's inputs, as the F pipeline loads fref and frefb
xdd    vss     fref    vss     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=2 ad=0.435   as=0.87    pd=3.58   ps=7.16  
xddb   vss     frefb   vss     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=2 ad=0.435   as=0.87    pd=3.58   ps=7.16  

* the slave's inputs: its d on q, and the output inverter in place of its db
xdq    vss     q       vss     vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=2 ad=0.3625  as=0.725   pd=3.08   ps=6.16  
xno    frefd   qb      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29    as=0.29    pd=2.58   ps=2.58    $ about the slave's 2.5 um of gate on qb
xpo    frefd   qb      vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1 ad=0.58    as=0.58    pd=4.58   ps=4.58  

* The copy alone leaves the TDC zero 30 to 40 ps before the retimer's rising
* decision at ss against 25 ps at tt. Gate load on qb slows the ratioed
* write more at ss than at ff and centres the two pipelines' decisions.
xtrim  vss     qb      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.3   nf=1 ad=0.29    as=0.29    pd=2.58   ps=2.58    $ about 2.5 fF while qb is high

* wire load estimates
cwfb   frefb   vss  1f
cwfd   frefd   vss  2f

.ends tdc_fref_replica

* ----------------------------------------------------------------------------
*  TDC
* ----------------------------------------------------------------------------

.subckt tdc fref ckv arm q87 q86 q85 q84 q83 q82 q81 q80 q79 q78 q77 q76 q75
+ q74 q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58 q57 q56
+ q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37
+ q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18
+ q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* FREF through the replica of the retimer's input
xrep   fref    frefd   vdd     vss  tdc_fref_replica

* arm latch, transparent while FREF is low
xa1    frefn   frefd   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa2    frefn   frefd   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  
xa3    armm    frefn   arm     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa4    armm    frefd   arm     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa5    armlb   armm    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa6    armlb   armm    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  
xa7    armm    armlb   ah1     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa8    ah1     frefd   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa9    armm    armlb   ah2     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa10   ah2     frefn   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa11   arml    armlb   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xa12   arml    armlb   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  

* FREF gate into the line
xg1    fgb     frefd   fg1     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg2    fg1     arml    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg3    fgb     frefd   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg4    fgb     arml    vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg5    fin     fgb     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16    $ drives the pre-stage
xg6    fin     fgb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  nf=2 ad=0.725   as=1.45    pd=5.58   ps=11.16 

* end-of-line detector, low once FREF has been high past the line for about 0.8 ns
xe1    hold    f17     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  
xe2    hold    f17     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2.5   nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ slow fall, fast rise
xe7    vss     hold    vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=1     nf=1 ad=0.29    as=0.29    pd=2.58   ps=2.58    $ MOS capacitor sets the hold time
xe3    holdb   hold    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xe4    holdb   hold    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  
xe5    en      holdb   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42  
xe6    en      holdb   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  

* CKV gate into the line
xg7    cgb     ckv     cg1     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16    $ light load on CKV
xg8    cg1     en      cg2     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg9    cg2     arml    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg10   cgb     ckv     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg11   cgb     en      vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg12   cgb     arml    vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16  
xg21   cgx     cgb     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2 ad=0.29    as=0.58    pd=2.58   ps=5.16    $ drives both chains
xg22   cgx     cgb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  nf=2 ad=0.725   as=1.45    pd=5.58   ps=11.16 
xg13   cin     cgx     vss     vss  sky130_fd_pr__nfet_01v8  w=1.4   l=0.15  nf=2 ad=0.203   as=0.406   pd=1.98   ps=3.96  
xg14   cin     cgx     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2 ad=0.5075  as=1.015   pd=4.08   ps=8.16  
* The pass gate matches the inverter's delay, so the two chains start in step.
xg19   cinb    vdd     cgx     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1 ad=1.16    as=1.16    pd=8.58   ps=8.58  
xg20   cinb    vss     cgx     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1 ad=2.32    as=2.32    pd=16.58  ps=16.58 

* FREF line
xfp    fin     fbp     fp      vdd vss  tdc_fstage   $ pre-stage sets the slope into tap 0
xf0    fp      fb0     f0      vdd vss  tdc_fstage
xf1    f0      fb1     f1      vdd vss  tdc_fstage
xf2    f1      fb2     f2      vdd vss  tdc_fstage
xf3    f2      fb3     f3      vdd vss  tdc_fstage
xf4    f3      fb4     f4      vdd vss  tdc_fstage
xf5    f4      fb5     f5      vdd vss  tdc_fstage
xf6    f5      fb6     f6      vdd vss  tdc_fstage
xf7    f6      fb7     f7      vdd vss  tdc_fstage
xf8    f7      fb8     f8      vdd vss  tdc_fstage
xf9    f8      fb9     f9      vdd vss  tdc_fstage
xf10   f9      fb10    f10     vdd vss  tdc_fstage
xf11   f10     fb11    f11     vdd vss  tdc_fstage
xf12   f11     fb12    f12     vdd vss  tdc_fstage
xf13   f12     fb13    f13     vdd vss  tdc_fstage
xf14   f13     fb14    f14     vdd vss  tdc_fstage
xf15   f14     fb15    f15     vdd vss  tdc_fstage
xf16   f15     fb16    f16     vdd vss  tdc_fstage
xf17   f16     fb17    f17     vdd vss  tdc_fstage

* shared tails, one unit per comparator on the tap
xt0    t0      f0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=2  $ a tail for each comparator on the tap
xt1    t1      f1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=3
xt2    t2      f2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=4
xt3    t3      f3      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=5
xt4    t4      f4      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=6
xt5    t5      f5      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=7
xt6    t6      f6      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xt7    t7      f7      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xt8    t8      f8      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xt9    t9      f9      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xt10   t10     f10     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xt11   t11     f11     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=6
xt12   t12     f12     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=5
xt13   t13     f13     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=4
xt14   t14     f14     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=3
xt15   t15     f15     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=2
xt16   t16     f16     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  

* dummy clock loads, so that every tap carries a full column
xdtp   vss     fp      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xdpp   vdd     fp      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=32
xdt0   vss     f0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=6
xdp0   vdd     f0      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=24
xdt1   vss     f1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=5
xdp1   vdd     f1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=20
xdt2   vss     f2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=4
xdp2   vdd     f2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=16
xdt3   vss     f3      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=3
xdp3   vdd     f3      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=12
xdt4   vss     f4      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=2
xdp4   vdd     f4      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=8
xdt5   vss     f5      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26  
xdp5   vdd     f5      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=4
xdt11  vss     f11     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=2
xdp11  vdd     f11     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=8
xdt12  vss     f12     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=3
xdp12  vdd     f12     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=12
xdt13  vss     f13     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=4
xdp13  vdd     f13     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=16
xdt14  vss     f14     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=5
xdp14  vdd     f14     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=20
xdt15  vss     f15     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=6
xdp15  vdd     f15     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=24
xdt16  vss     f16     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=7
xdp16  vdd     f16     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=28
xdt17  vss     f17     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xdp17  vdd     f17     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=32

* CKV line: two coupled inverter chains, each tap a complementary pair
* The pre-stages bring the two chains into step before tap 0.
xca    cin     cinb    ca      cab     vdd vss  tdc_cpair
xcb    ca      cab     cc      ccb     vdd vss  tdc_cpair
xc0    cc      ccb     a0      b0      vdd vss  tdc_cpair
xc1    a0      b0      a1      b1      vdd vss  tdc_cpair
xc2    a1      b1      a2      b2      vdd vss  tdc_cpair
xc3    a2      b2      a3      b3      vdd vss  tdc_cpair
xc4    a3      b3      a4      b4      vdd vss  tdc_cpair
xc5    a4      b4      a5      b5      vdd vss  tdc_cpair
xc6    a5      b5      a6      b6      vdd vss  tdc_cpair
xc7    a6      b6      a7      b7      vdd vss  tdc_cpair
xc8    a7      b7      a8      b8      vdd vss  tdc_cpair   $ end load

* dummy input loads, so that every tap carries a full row
xdcc   vdd     cc      vdd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=11
xdccb  vdd     ccb     vdd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=11
xda8   vdd     a8      vdd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=11
xdb8   vdd     b8      vdd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=11

* comparators: level k at FREF tap i and CKV row j, with k - 7 = 8 i - 7 j
xq0    f0   t0   b1   a1   q0   vdd vss  tdc_cmp
xq1    f1   t1   a2   b2   q1   vdd vss  tdc_cmp
xq2    f2   t2   b3   a3   q2   vdd vss  tdc_cmp
xq3    f3   t3   a4   b4   q3   vdd vss  tdc_cmp
xq4    f4   t4   b5   a5   q4   vdd vss  tdc_cmp
xq5    f5   t5   a6   b6   q5   vdd vss  tdc_cmp
xq6    f6   t6   b7   a7   q6   vdd vss  tdc_cmp
xq7    f0   t0   a0   b0   q7   vdd vss  tdc_cmp
xq8    f1   t1   b1   a1   q8   vdd vss  tdc_cmp
xq9    f2   t2   a2   b2   q9   vdd vss  tdc_cmp
xq10   f3   t3   b3   a3   q10  vdd vss  tdc_cmp
xq11   f4   t4   a4   b4   q11  vdd vss  tdc_cmp
xq12   f5   t5   b5   a5   q12  vdd vss  tdc_cmp
xq13   f6   t6   a6   b6   q13  vdd vss  tdc_cmp
xq14   f7   t7   b7   a7   q14  vdd vss  tdc_cmp
xq15   f1   t1   a0   b0   q15  vdd vss  tdc_cmp
xq16   f2   t2   b1   a1   q16  vdd vss  tdc_cmp
xq17   f3   t3   a2   b2   q17  vdd vss  tdc_cmp
xq18   f4   t4   b3   a3   q18  vdd vss  tdc_cmp
xq19   f5   t5   a4   b4   q19  vdd vss  tdc_cmp
xq20   f6   t6   b5   a5   q20  vdd vss  tdc_cmp
xq21   f7   t7   a6   b6   q21  vdd vss  tdc_cmp
xq22   f8   t8   b7   a7   q22  vdd vss  tdc_cmp
xq23   f2   t2   a0   b0   q23  vdd vss  tdc_cmp
xq24   f3   t3   b1   a1   q24  vdd vss  tdc_cmp
xq25   f4   t4   a2   b2   q25  vdd vss  tdc_cmp
xq26   f5   t5   b3   a3   q26  vdd vss  tdc_cmp
xq27   f6   t6   a4   b4   q27  vdd vss  tdc_cmp
xq28   f7   t7   b5   a5   q28  vdd vss  tdc_cmp
xq29   f8   t8   a6   b6   q29  vdd vss  tdc_cmp
xq30   f9   t9   b7   a7   q30  vdd vss  tdc_cmp
xq31   f3   t3   a0   b0   q31  vdd vss  tdc_cmp
xq32   f4   t4   b1   a1   q32  vdd vss  tdc_cmp
xq33   f5   t5   a2   b2   q33  vdd vss  tdc_cmp
xq34   f6   t6   b3   a3   q34  vdd vss  tdc_cmp
xq35   f7   t7   a4   b4   q35  vdd vss  tdc_cmp
xq36   f8   t8   b5   a5   q36  vdd vss  tdc_cmp
xq37   f9   t9   a6   b6   q37  vdd vss  tdc_cmp
xq38   f10  t10  b7   a7   q38  vdd vss  tdc_cmp
xq39   f4   t4   a0   b0   q39  vdd vss  tdc_cmp
xq40   f5   t5   b1   a1   q40  vdd vss  tdc_cmp
xq41   f6   t6   a2   b2   q41  vdd vss  tdc_cmp
xq42   f7   t7   b3   a3   q42  vdd vss  tdc_cmp
xq43   f8   t8   a4   b4   q43  vdd vss  tdc_cmp
xq44   f9   t9   b5   a5   q44  vdd vss  tdc_cmp
xq45   f10  t10  a6   b6   q45  vdd vss  tdc_cmp
xq46   f11  t11  b7   a7   q46  vdd vss  tdc_cmp
xq47   f5   t5   a0   b0   q47  vdd vss  tdc_cmp
xq48   f6   t6   b1   a1   q48  vdd vss  tdc_cmp
xq49   f7   t7   a2   b2   q49  vdd vss  tdc_cmp
xq50   f8   t8   b3   a3   q50  vdd vss  tdc_cmp
xq51   f9   t9   a4   b4   q51  vdd vss  tdc_cmp
xq52   f10  t10  b5   a5   q52  vdd vss  tdc_cmp
xq53   f11  t11  a6   b6   q53  vdd vss  tdc_cmp
xq54   f12  t12  b7   a7   q54  vdd vss  tdc_cmp
xq55   f6   t6   a0   b0   q55  vdd vss  tdc_cmp
xq56   f7   t7   b1   a1   q56  vdd vss  tdc_cmp
xq57   f8   t8   a2   b2   q57  vdd vss  tdc_cmp
xq58   f9   t9   b3   a3   q58  vdd vss  tdc_cmp
xq59   f10  t10  a4   b4   q59  vdd vss  tdc_cmp
xq60   f11  t11  b5   a5   q60  vdd vss  tdc_cmp
xq61   f12  t12  a6   b6   q61  vdd vss  tdc_cmp
xq62   f13  t13  b7   a7   q62  vdd vss  tdc_cmp
xq63   f7   t7   a0   b0   q63  vdd vss  tdc_cmp
xq64   f8   t8   b1   a1   q64  vdd vss  tdc_cmp
xq65   f9   t9   a2   b2   q65  vdd vss  tdc_cmp
xq66   f10  t10  b3   a3   q66  vdd vss  tdc_cmp
xq67   f11  t11  a4   b4   q67  vdd vss  tdc_cmp
xq68   f12  t12  b5   a5   q68  vdd vss  tdc_cmp
xq69   f13  t13  a6   b6   q69  vdd vss  tdc_cmp
xq70   f14  t14  b7   a7   q70  vdd vss  tdc_cmp
xq71   f8   t8   a0   b0   q71  vdd vss  tdc_cmp
xq72   f9   t9   b1   a1   q72  vdd vss  tdc_cmp
xq73   f10  t10  a2   b2   q73  vdd vss  tdc_cmp
xq74   f11  t11  b3   a3   q74  vdd vss  tdc_cmp
xq75   f12  t12  a4   b4   q75  vdd vss  tdc_cmp
xq76   f13  t13  b5   a5   q76  vdd vss  tdc_cmp
xq77   f14  t14  a6   b6   q77  vdd vss  tdc_cmp
xq78   f15  t15  b7   a7   q78  vdd vss  tdc_cmp
xq79   f9   t9   a0   b0   q79  vdd vss  tdc_cmp
xq80   f10  t10  b1   a1   q80  vdd vss  tdc_cmp
xq81   f11  t11  a2   b2   q81  vdd vss  tdc_cmp
xq82   f12  t12  b3   a3   q82  vdd vss  tdc_cmp
xq83   f13  t13  a4   b4   q83  vdd vss  tdc_cmp
xq84   f14  t14  b5   a5   q84  vdd vss  tdc_cmp
xq85   f15  t15  a6   b6   q85  vdd vss  tdc_cmp
xq86   f16  t16  b7   a7   q86  vdd vss  tdc_cmp
xq87   f10  t10  a0   b0   q87  vdd vss  tdc_cmp

.ends tdc
