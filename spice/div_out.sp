* ============================================================================
*  div_out.sp             TSPC divide-by-two of CKV
* ============================================================================

.subckt div_out ckv clk1g vdd vss

* ----------------------------------------------------------------------------
*  TSPC toggle flop
* ----------------------------------------------------------------------------

* Three inverting stages, so q feeds straight back as the data input.
* q is dynamic while ckv is low (half a CKV period).

* stage 1, transparent while ckv is low
xp1   n1       q      vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xp2   a        ckv    n1     vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xn1   a        q      vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* stage 2, precharged while ckv is low
xp3   b        ckv    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58
xn2   b        a      n2     vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xn3   n2       ckv    vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* stage 3, evaluates while ckv is high
xp4   q        b      vdd    vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xn4   q        b      n3     vss  sky130_fd_pr__nfet_01v8      w=1.4  l=0.15 nf=1  ad=0.406 as=0.406 pd=3.38  ps=3.38  $ narrow to even the duty
xn5   n3       ckv    vss    vss  sky130_fd_pr__nfet_01v8      w=1.4  l=0.15 nf=1  ad=0.406 as=0.406 pd=3.38  ps=3.38

* ----------------------------------------------------------------------------
*  Output buffer
* ----------------------------------------------------------------------------

xo1   clk1g    q      vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xo2   clk1g    q      vdd    vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
*  Wire load estimates, removed once drawn
* ----------------------------------------------------------------------------

cw1   q        vss    1f
cw2   clk1g    vss    2f                                                $ 15 um to outstage

.ends div_out
