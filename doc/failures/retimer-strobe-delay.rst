retimer: strobe delay through a TSPC second stage
=================================================

A TSPC flop on the inverted CKV as the second stage gave cap_rise 213 ps after
the CKV falling edge at tt, through the clock inverter, the flop's two stages
and two buffer stages. The second stages are now half latches whose lvt
pull-down is clocked by ckvb and whose pull-up follows the data at once, each
followed by one inverter. cap_rise now comes 135 ps after the CKV falling edge
at tt and 174 ps at ss.
