oscillator impulse sensitivity from charge kicks

* ============================================================================
*  isf.sp                 Charge kicks into the tank nodes
* ============================================================================
* isf_kicks.sp holds one current source a kick, each a Gaussian pulse into
* outp or outn. Kicks are spaced so that each phase shift settles before the
* next kick. Supplies and loads are those of model_dco.sp.

.include model_setup.sp
.include noise_osc.sp
.include isf_kicks.sp

vdd    vdd     0    {vdd}
vbuf   vdd_buf vdd  0
vdiv   vdd_div vdd  0
vbench vbench  0    {vdd}

xdiv   ckv clk1g vdd 0 div_out
cwckv  ckv    0      45f                                    $ retimer and TDC clock inputs with 20 fF of route
cwck2  ckv2   0      40f                                    $ counter clock and lsb inputs with 10 fF of route
cwclk  clk1g  0      8f                                     $ outstage input and route

* the start of the loop model's oscillator run, whose crossings aim the kicks at their phases
.ic v(outp)={vdd + 0.3} v(outn)={vdd - 0.3}

* KLU gives the same waveform as the default solver here, in about a tenth less time.
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
tran $&tmax $&stop 0 $&tmax
wrdata isf.txt v(outp) v(outn)
.endc

.end
