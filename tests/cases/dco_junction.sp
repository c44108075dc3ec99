dco switch junctions at a known forward bias

* ============================================================================
*  dco_junction.sp        Known-bias check of the junction readout
* ============================================================================

* The bench reads the switch junctions through the same device parameters.
* Each drain junction is forward-biased by a fixed source, each source
* junction is held at zero bias, and the test compares the readout with the
* kit's diode equation.

.lib PDK_LIB tt
.temp TEMP

* PVT switch, drain below the grounded body
vn     dn     0      NBIAS
xn     dn     0      0      0     sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15 nf=15  ad=4.949  as=4.949  pd=38.77  ps=38.77  m=2

* tracking switch, drain above its well
vw     well   0      1.8
vp     dp     0      PBIAS
xp     dp     well   well   well  sky130_fd_pr__pfet_01v8      w=8     l=0.15 nf=4   ad=1.16   as=1.74   pd=9.16   ps=13.74

.control
set num_threads=1
op
let nfet_ibd = @m.xn.msky130_fd_pr__nfet_01v8_lvt[ibd]
let nfet_ibs = @m.xn.msky130_fd_pr__nfet_01v8_lvt[ibs]
let pfet_ibd = @m.xp.msky130_fd_pr__pfet_01v8[ibd]
let pfet_ibs = @m.xp.msky130_fd_pr__pfet_01v8[ibs]
print nfet_ibd nfet_ibs pfet_ibd pfet_ibs
.endc

.end
