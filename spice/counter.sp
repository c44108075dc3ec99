* ============================================================================
*  counter.sp             TSPC phase counter with capture registers
* ============================================================================

* ----------------------------------------------------------------------------
*  Flops
* ----------------------------------------------------------------------------

* The count bits are the flops' own output nodes, so that every bit settles
* two gate delays after the clk edge.
.subckt counter_bit d clk qb vdd vss

* input stage, transparent while clk is low
xp1    a      d      vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp2    x      clk    a      vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn1    x      d      vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* precharged stage, evaluates while clk is high
xp3    y      clk    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68
xn2    y      x      b      vss  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ lvt stack, fast precharged fall
xn3    b      clk    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58  ps=3.58

* output stage
xp4    qb     y      vdd    vdd  sky130_fd_pr__pfet_01v8    w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16   $ drives two captures and the next-state gates
xn4    qb     clk    c      vss  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ lvt, pulls the bit down straight from clk
xn5    c      y      vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58  ps=3.58

* wire load estimates
cwx    x      vss    0.3f
cwy    y      vss    0.3f

.ends counter_bit

* A capture flop holds its output node dynamically while the strobe is low.
* The node holds for a whole reference period at 125 C.
.subckt counter_capture d clk qb vdd vss

* input stage, transparent while clk is low
xp1    a      d      vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ small, loads a count bit
xp2    x      clk    a      vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn1    x      d      vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* precharged stage, evaluates while clk is high
xp3    y      clk    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn2    y      x      b      vss  sky130_fd_pr__nfet_01v8    w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xn3    b      clk    vss    vss  sky130_fd_pr__nfet_01v8    w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58

* output stage
xp4    qb     y      vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn4    qb     clk    c      vss  sky130_fd_pr__nfet_01v8    w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68
xn5    c      y      vss    vss  sky130_fd_pr__nfet_01v8    w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68

* wire load estimates
cwx    x      vss    0.3f
cwy    y      vss    0.3f

.ends counter_capture


.subckt counter clk lsb cap_rise cap_fall
+ count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+ count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0
+ ckv32 vdd vss

* ----------------------------------------------------------------------------
*  Count
* ----------------------------------------------------------------------------

* The count advances on the rising clk edge, where lsb goes from 0 to 1,
* so word bit 0 is the complement of lsb and the word counts CKV rising
* edges modulo 64.

* bit 0 toggles on every rising clk edge
xb0    cnt0   clk    cnt0   vdd vss  counter_bit
xnn0   nb0    cnt0   vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpn0   nb0    cnt0   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68

* bit 1 toggles when its carry is high
xnt1a  d1     cnt0   cnt1   vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpt1a  d1     nb0    cnt1   vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnt1b  d1     nb0    nb1    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpt1b  d1     cnt0   nb1    vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1    d1     clk    cnt1   vdd vss  counter_bit
xnn1   nb1    cnt1   vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpn1   nb1    cnt1   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68

* carry into bit 2
xpc2a  cb2    cnt1   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xpc2b  cb2    cnt0   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc2a  cb2    cnt1   sc2    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc2b  sc2    cnt0   vss    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc2   c2     cb2    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpc2   c2     cb2    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* bit 2 toggles when its carry is high
xnt2a  d2     c2     cnt2   vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpt2a  d2     cb2    cnt2   vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnt2b  d2     cb2    nb2    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpt2b  d2     c2     nb2    vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2    d2     clk    cnt2   vdd vss  counter_bit
xnn2   nb2    cnt2   vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpn2   nb2    cnt2   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68

* carry into bit 3
xpc3a  cb3    cnt2   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xpc3b  cb3    c2     vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc3a  cb3    cnt2   sc3    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc3b  sc3    c2     vss    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc3   c3     cb3    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpc3   c3     cb3    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* bit 3 toggles when its carry is high
xnt3a  d3     c3     cnt3   vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpt3a  d3     cb3    cnt3   vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnt3b  d3     cb3    nb3    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpt3b  d3     c3     nb3    vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb3    d3     clk    cnt3   vdd vss  counter_bit
xnn3   nb3    cnt3   vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpn3   nb3    cnt3   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68

* carry into bit 4
xpc4a  cb4    cnt3   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xpc4b  cb4    c3     vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc4a  cb4    cnt3   sc4    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc4b  sc4    c3     vss    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnc4   c4     cb4    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpc4   c4     cb4    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* bit 4 toggles when its carry is high
xnt4a  d4     c4     cnt4   vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpt4a  d4     cb4    cnt4   vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnt4b  d4     cb4    nb4    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpt4b  d4     c4     nb4    vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb4    d4     clk    cnt4   vdd vss  counter_bit
xnn4   nb4    cnt4   vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpn4   nb4    cnt4   vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.55  l=0.15  nf=1  ad=0.1595 as=0.1595 pd=1.68  ps=1.68

* watchdog clock
xnw    ckv32  nb3    vss    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xpw    ckv32  nb3    vdd    vdd  sky130_fd_pr__pfet_01v8    w=1.3   l=0.15  nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18

* word bit 0
xnl    lsbn   lsb    vss    vss  sky130_fd_pr__nfet_01v8    w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xpl    lsbn   lsb    vdd    vdd  sky130_fd_pr__pfet_01v8    w=1.3   l=0.15  nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18

* wire load estimates
cwck   clk    vss    4f
cwq0   cnt0   vss    3f
cwq1   cnt1   vss    3f
cwq2   cnt2   vss    3f
cwq3   cnt3   vss    3f
cwq4   cnt4   vss    3f

* ----------------------------------------------------------------------------
*  Capture registers
* ----------------------------------------------------------------------------

* cap_rise
xr0    lsbn   cap_rise kr0    vdd vss  counter_capture
xnor0  count_rise0 kr0    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpor0  count_rise0 kr0    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xr1    cnt0   cap_rise kr1    vdd vss  counter_capture
xnor1  count_rise1 kr1    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpor1  count_rise1 kr1    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xr2    cnt1   cap_rise kr2    vdd vss  counter_capture
xnor2  count_rise2 kr2    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpor2  count_rise2 kr2    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xr3    cnt2   cap_rise kr3    vdd vss  counter_capture
xnor3  count_rise3 kr3    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpor3  count_rise3 kr3    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xr4    cnt3   cap_rise kr4    vdd vss  counter_capture
xnor4  count_rise4 kr4    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpor4  count_rise4 kr4    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xr5    cnt4   cap_rise kr5    vdd vss  counter_capture
xnor5  count_rise5 kr5    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpor5  count_rise5 kr5    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
cwr    cap_rise vss  6f

* cap_fall
xf0    lsbn   cap_fall kf0    vdd vss  counter_capture
xnof0  count_fall0 kf0    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpof0  count_fall0 kf0    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xf1    cnt0   cap_fall kf1    vdd vss  counter_capture
xnof1  count_fall1 kf1    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpof1  count_fall1 kf1    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xf2    cnt1   cap_fall kf2    vdd vss  counter_capture
xnof2  count_fall2 kf2    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpof2  count_fall2 kf2    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xf3    cnt2   cap_fall kf3    vdd vss  counter_capture
xnof3  count_fall3 kf3    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpof3  count_fall3 kf3    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xf4    cnt3   cap_fall kf4    vdd vss  counter_capture
xnof4  count_fall4 kf4    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpof4  count_fall4 kf4    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xf5    cnt4   cap_fall kf5    vdd vss  counter_capture
xnof5  count_fall5 kf5    vss    vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpof5  count_fall5 kf5    vdd    vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
cwf    cap_fall vss  6f

.ends counter
