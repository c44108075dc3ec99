div_out and outstage with the enable swept across one clk1g period, at the top of the range and at 1.9 GHz

* ============================================================================
*  outstage.sp            Enable sweep at both ends of the range
* ============================================================================

.include ../spice/div_out.sp
.include ../spice/outstage.sp

* benches/top_bench.py sets f_top, the oscillator's frequency with every
* code at 0 at this corner and temperature, the highest that the PVT gear
* can reach. The sweep runs at 1.9 GHz and then at f_top.
.csparam top_hz = {f_top}

* ----------------------------------------------------------------------------
*  CKV and enable through standard-cell buffers
* ----------------------------------------------------------------------------

* The enable period is 8 clk1g periods plus 1/24 of one, so its 24 rising
* and 24 falling edges each step once across the whole clk1g period.
.param fckv   = 1.9e9
.param tedge  = 40p
.param t1g    = {2/fckv}
.param tenable = {8*t1g + t1g/24}
.csparam stop_time = {3n + 24.3*tenable}

vsrc  vsrc  0     {vdd}
vckv  ckvin 0     pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fckv-tedge} {1/fckv})
xbck  ckvin 0 0 vsrc vsrc ckv  sky130_fd_sc_hd__buf_4
cckv  ckv   0     25f                  $ retimer, TDC and wire on the CKV net

ven   enin  0     pulse(0 {vdd} 3n 100p 100p {tenable/2-100p} {tenable})
xben  enin  0 0 vsrc vsrc en   sky130_fd_sc_hd__buf_1
cen   en    0     5f                   $ route from the logic

* ----------------------------------------------------------------------------
*  Divider, output stage and the core clock net
* ----------------------------------------------------------------------------

vdiv  vdiv  0     {vdd}
xdiv  ckv clk1g vdiv 0 div_out

vsup  vout  0     {vdd}
xdut  clk1g en clk_core vout 0 outstage
ccore clk_core 0  0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
*  Enable sweeps
* ----------------------------------------------------------------------------

foreach tag 1g9 top
  strcmp other $tag top
  if $other = 0
    alterparam fckv = $&top_hz
    reset
  end
  delete all
  save v(clk_core) v(en) v(clk1g) v(vsrc) i(vsup) i(vdiv)
  tran 2p $&stop_time 0 5p

  meas tran iout avg i(vsup) from=10n
  meas tran idiv avg i(vdiv) from=10n
  let outstage_power_mw = -1e3*iout*v(vsrc)[0]
  let div_out_power_mw = -1e3*idiv*v(vsrc)[0]
  echo "outstage_power_mw_$tag = $&outstage_power_mw"
  echo "div_out_power_mw_$tag = $&div_out_power_mw"
  wrdata outstage_{$tag}.txt v(clk_core) v(en) v(clk1g) v(vsrc)
end
.endc
.end
