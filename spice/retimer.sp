* ============================================================================
*  retimer.sp             FREF retiming pipelines on CKV edges
* ============================================================================

* ----------------------------------------------------------------------------
*  Latches
* ----------------------------------------------------------------------------

* Ratioed latch: the write pull-downs jam the cross-coupled pair while en is
* high, and the pair regenerates with its full gain once en falls.
.subckt retimer_latch d db en q qb vdd vss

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

.ends retimer_latch

* slave, lighter write for a lighter load on the master
.subckt retimer_slave d db en q qb vdd vss

* cross-coupled pair, regenerates while en is low
xn1    q      qb     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68   $ lvt keeps the loop gain at mid-supply
xp1    q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16   $ sets the rising output
xn2    qb     q      vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68
xp2    qb     q      vdd    vdd  sky130_fd_pr__pfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16

* write pull-downs, open while en is high
xn3    qb     en     s      vss  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16   $ two in series beat the 2.5 um pull-up
xn4    s      d      vss    vss  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16
xn5    q      en     r      vss  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16
xn6    r      db     vss    vss  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16

* wire load estimates
cwq    q      vss    0.5f
cwqb   qb     vss    0.5f

.ends retimer_slave


* ----------------------------------------------------------------------------
*  Retimer
* ----------------------------------------------------------------------------

.subckt retimer fref ckv cap_rise cap_fall ckr vdd vss

* local clocks and reference complement
xnck   ckvb   ckv    vss    vss  sky130_fd_pr__nfet_01v8    w=3     l=0.15  nf=2  ad=0.435  as=0.87   pd=3.58  ps=7.16   $ drives 18 um of clock gates
xpck   ckvb   ckv    vdd    vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.15  nf=3  ad=1.16   as=1.16   pd=9.16  ps=9.16
xncd   ckvd   ckvb   vss    vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xpcd   ckvd   ckvb   vdd    vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xnfr   frefb  fref   vss    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xpfr   frefb  fref   vdd    vdd  sky130_fd_pr__pfet_01v8    w=1.3   l=0.15  nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18

* pipeline R: flop on CKV rising, then a latch open while CKV is low
xr1m   fref   frefb  ckvb   mr     mrb    vdd vss  retimer_latch
xr1s   mr     mrb    ckv    sr     srb    vdd vss  retimer_slave

* The strobe edge comes from the pull-down, one gate after ckvb. The
* pull-up needs no clock, because only the rising strobe edge is timed.
* sr moves 100 ps after CKV rises, well after this latch has closed.
xpr2d  xr     sr     vdd    vdd  sky130_fd_pr__pfet_01v8    w=1.26  l=0.15  nf=1  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xnr2c  xr     ckvb   wr2    vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ lvt stack times the strobe
xnr2d  wr2    sr     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xncr   cap_rise xr     vss    vss  sky130_fd_pr__nfet_01v8    w=3     l=0.15  nf=2  ad=0.435  as=0.87   pd=3.58  ps=7.16   $ 6 capture clocks and 14 fF of route
xpcr   cap_rise xr     vdd    vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.15  nf=3  ad=1.16   as=1.16   pd=9.16  ps=9.16
xnkr   ckr    xr     vss    vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ own buffer into the logic clock tree
xpkr   ckr    xr     vdd    vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58  ps=9.16

* pipeline F: flop on CKV falling, then a flop on the next CKV falling
* The first master opens on ckvd, two gates after CKV rises, so that it is
* never open together with its slave there. FREF near a CKV rising edge
* would otherwise pass to the strobe half a period early.
xf1m   fref   frefb  ckvd   mf     mfb    vdd vss  retimer_latch
xf1s   mf     mfb    ckvb   sf     sfb    vdd vss  retimer_slave
xf2m   sf     sfb    ckv    yf     yfb    vdd vss  retimer_slave

* yf moves 60 ps after CKV rises, after this latch has closed
xpf2sd xf     yf     vdd    vdd  sky130_fd_pr__pfet_01v8    w=1.26  l=0.15  nf=1  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xnf2sc xf     ckvb   wf2s   vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ lvt stack times the strobe
xnf2sd wf2s   yf     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xncf   cap_fall xf     vss    vss  sky130_fd_pr__nfet_01v8    w=3     l=0.15  nf=2  ad=0.435  as=0.87   pd=3.58  ps=7.16   $ 6 capture clocks and 14 fF of route
xpcf   cap_fall xf     vdd    vdd  sky130_fd_pr__pfet_01v8    w=6     l=0.15  nf=3  ad=1.16   as=1.16   pd=9.16  ps=9.16

* wire load estimates
cwck   ckvb   vss    3f
cwcd   ckvd   vss    2f
cwxr   xr     vss    1f
cwxf   xf     vss    1f

.ends retimer
