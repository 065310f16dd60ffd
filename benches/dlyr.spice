* at12t delay cell specification bench

* Set the edge times
* A settles through one unmeasured cycle from the operating point, then
* rises after 20 ns low, falls after 16 ns high and rises after 1 ns low.
.param ramp=0.1n high=16n lead=0.05n
.param rise_first=0.5n
.param fall_first={rise_first+ramp+high}
.param rise_long={fall_first+ramp+20n}
.param fall_long={rise_long+ramp+high}
.param rise_short={fall_long+ramp+1n}
.param stop={rise_short+ramp+high}

* Feed the supply and the input
vpwr vpwr 0 {vdd}
va a 0 pwl(0 0 {rise_first} 0 {rise_first+ramp} {vdd}
+ {fall_first} {vdd} {fall_first+ramp} 0
+ {rise_long} 0 {rise_long+ramp} {vdd}
+ {fall_long} {vdd} {fall_long+ramp} 0
+ {rise_short} 0 {rise_short+ramp} {vdd})

* Place one instance of each cell on the input
xdut a y_m vpwr 0 vpwr 0 at12t_dlyr_m
cload_m y_m 0 10f

.tran 20p {stop} 0 20p

* Measure the delays of dlyr_m, each edge in its own window
.meas tran dlyr_m_rise_20 trig v(a) val={vdd/2} rise=1 td={rise_long-lead}
+ targ v(y_m) val={vdd/2} rise=1 td={rise_long-lead}
.meas tran dlyr_m_fall trig v(a) val={vdd/2} fall=1 td={fall_long-lead}
+ targ v(y_m) val={vdd/2} fall=1 td={fall_long-lead}
.meas tran dlyr_m_rise_1 trig v(a) val={vdd/2} rise=1 td={rise_short-lead}
+ targ v(y_m) val={vdd/2} rise=1 td={rise_short-lead}

* Read the levels of dlyr_m just before A moves
.meas tran dlyr_m_y_low find v(y_m) at={rise_long-lead}
.meas tran dlyr_m_y_high find v(y_m) at={fall_long-lead}

* Scale the figures of dlyr_m to ns, mV and percent
.meas tran dlyr_m_rise_ns param='dlyr_m_rise_20*1e9'
.meas tran dlyr_m_fall_over_rise param='dlyr_m_fall/dlyr_m_rise_20'
.meas tran dlyr_m_recovery_pct param='100*(dlyr_m_rise_1-dlyr_m_rise_20)/dlyr_m_rise_20'
.meas tran dlyr_m_low_mv param='dlyr_m_y_low*1000'
.meas tran dlyr_m_high_mv param='(vdd-dlyr_m_y_high)*1000'

.end
