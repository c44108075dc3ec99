div_out and outstage with the enable swept across one clk1g period

.include ../spice/div_out.sp
.include ../spice/outstage.sp

* ----------------------------------------------------------------------------
*  CKV and enable through standard-cell buffers
* ----------------------------------------------------------------------------

* The enable period is 8 clk1g periods plus 1/24 of one, so its 24 rising
* and 24 falling edges each step once across the whole clk1g period.
.param fckv   = 2.05e9
.param tedge  = 40p
.param t1g    = {2/fckv}
.param tenable = {8*t1g + t1g/24}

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
tran 2p 190n 0 5p

meas tran iout avg i(vsup) from=10n to=190n
meas tran idiv avg i(vdiv) from=10n to=190n
let outstage_power_mw = -1e3*iout*v(vsrc)[0]
let div_out_power_mw = -1e3*idiv*v(vsrc)[0]
echo "outstage_power_mw = $&outstage_power_mw"
echo "div_out_power_mw = $&div_out_power_mw"

set wr_singlescale
set wr_vecnames
wrdata outstage_wave.txt v(clk_core) v(en) v(clk1g) v(vsrc)
.endc
.end
