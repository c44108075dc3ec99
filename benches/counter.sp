counter: count, settle and capture on a 2 GHz edge grid

* ============================================================================
*  counter.sp             Counter testbench on a 2 GHz grid
* ============================================================================

.include ../spice/counter.sp

.csparam supply={vdd}

* ----------------------------------------------------------------------------
*  Supply and clocks
* ----------------------------------------------------------------------------

vsup   vdd  0  {vdd}
vss    vss  0  0

* CKV2 moves on the CKV rising edges, at 1.0 ns + k * 0.5 ns at the source
vck2   ck2_src  0  pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
xbck2  ck2_src vss vss vdd vdd ckv2 sky130_fd_sc_hd__buf_4
cwck2  ckv2 vss 10f                                         $ route from the divider

* The strobes land 80 ps after a CKV falling edge, half a period apart, once
* every 10.5 ns, so that the captured words walk through the count and each
* is held for a whole reference period.
vcr    cr_src  0  pulse(0 {vdd} 3.31n 40p 40p 5.21n 10.5n)
vcf    cf_src  0  pulse(0 {vdd} 3.81n 40p 40p 5.21n 10.5n)
xbcr   cr_src vss vss vdd vdd cap_rise sky130_fd_sc_hd__buf_4
xbcf   cf_src vss vss vdd vdd cap_fall sky130_fd_sc_hd__buf_4
cwcr   cap_rise vss 8f                                      $ route from the retimer
cwcf   cap_fall vss 8f                                      $ route from the retimer

* ----------------------------------------------------------------------------
*  Counter and its loads
* ----------------------------------------------------------------------------

xdut   ckv2 ckv2 cap_rise cap_fall r5 r4 r3 r2 r1 r0 f5 f4 f3 f2 f1 f0 ckv32 vdd vss counter

* standard-cell inputs with their wire
cr5    r5     vss    5f
cr4    r4     vss    5f
cr3    r3     vss    5f
cr2    r2     vss    5f
cr1    r1     vss    5f
cr0    r0     vss    5f
cf5    f5     vss    5f
cf4    f4     vss    5f
cf3    f3     vss    5f
cf2    f2     vss    5f
cf1    f1     vss    5f
cf0    f0     vss    5f
cw32   ckv32  vss    5f

.control
set num_threads=1
save v(ckv2) v(cap_rise) v(cap_fall) v(ckv32)
+ v(xdut.cnt0) v(xdut.cnt1) v(xdut.cnt2) v(xdut.cnt3) v(xdut.cnt4)
+ v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
tran 1p 72n 0 20p
linearize
let half = $&supply / 2

* ----------------------------------------------------------------------------
*  Count word once a CKV period, read where the strobes land
* ----------------------------------------------------------------------------

* Word bit 0 is the complement of CKV2, because the count advances on the
* rising CKV2 edge.
let miscounts = 0
let previous = -1
let k = 0
while k < 140
  let i = 1380 + 500 * k
  let word = (v(ckv2)[i] lt half) + 2 * (v(xdut.cnt0)[i] gt half) + 4 * (v(xdut.cnt1)[i] gt half)
  let word = word + 8 * (v(xdut.cnt2)[i] gt half) + 16 * (v(xdut.cnt3)[i] gt half) + 32 * (v(xdut.cnt4)[i] gt half)
  if previous ge 0
    let expected = previous + 1 - 64 * floor((previous + 1) / 64)
    if word ne expected
      let miscounts = miscounts + 1
    end
  end
  let previous = word
  let k = k + 1
end

* ----------------------------------------------------------------------------
*  Captured words, 1 ns after each strobe and 100 ps before the next
* ----------------------------------------------------------------------------

let captures = 0
let j = 0
while j < 7
  let strobe = 3380 + 10500 * j
  let word = (v(ckv2)[strobe] lt half) + 2 * (v(xdut.cnt0)[strobe] gt half) + 4 * (v(xdut.cnt1)[strobe] gt half)
  let word = word + 8 * (v(xdut.cnt2)[strobe] gt half) + 16 * (v(xdut.cnt3)[strobe] gt half) + 32 * (v(xdut.cnt4)[strobe] gt half)
  let later = word + 1 - 64 * floor((word + 1) / 64)
  foreach offset 1000 10400
    let at = strobe + $offset
    if at lt 71900
      let got = (v(r0)[at] gt half) + 2 * (v(r1)[at] gt half) + 4 * (v(r2)[at] gt half)
      let got = got + 8 * (v(r3)[at] gt half) + 16 * (v(r4)[at] gt half) + 32 * (v(r5)[at] gt half)
      if got ne word
        let miscounts = miscounts + 1
      end
      let captures = captures + 1
    end
    let at = at + 500
    if at lt 71900
      let got = (v(f0)[at] gt half) + 2 * (v(f1)[at] gt half) + 4 * (v(f2)[at] gt half)
      let got = got + 8 * (v(f3)[at] gt half) + 16 * (v(f4)[at] gt half) + 32 * (v(f5)[at] gt half)
      if got ne later
        let miscounts = miscounts + 1
      end
      let captures = captures + 1
    end
  end
  let j = j + 1
end

* ----------------------------------------------------------------------------
*  Settle time of the count bits after each rising clk edge
* ----------------------------------------------------------------------------

meas tran clk_rise_first when v(ckv2)=$&half rise=1
let settle = 0
let ramp = vector(450) + 1
let edge = 0
while edge < 70
  let clk_rise = clk_rise_first + edge * 1n
  let first = floor(clk_rise / 1p) + 1
  foreach bit cnt0 cnt1 cnt2 cnt3 cnt4
    let trace = v(xdut.$bit)[first, first + 449]
    let final = trace[449] gt half
    let wrong = (trace gt half) ne final
    let late = (first + vecmax(wrong * ramp)) * 1p - clk_rise
    if late gt settle
      let settle = late
    end
  end
  let edge = edge + 1
end

echo "miscounts = $&miscounts"
echo "captures_checked = $&captures"
let settle_ps = settle * 1e12
echo "settle_ps_max = $&settle_ps"
rusage totiter traniter tranpoints
.endc
.end
