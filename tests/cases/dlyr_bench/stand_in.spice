* Ideal dlyr_m stand-in for the dlyr bench

* The delays (s) and levels (V) come from global parameters that the run
* deck sets: stand_in_rise_20 for the rise after 20 ns low, stand_in_fall,
* stand_in_rise_1 for the rise after 1 ns low, stand_in_lift above VGND and
* stand_in_drop below VPWR. The edge times are the bench's own parameters.

* The unmeasured settling cycle is 1.5 times slower, so a measure in the
* wrong window shows.

* Every Y edge passes through vdd/2 at its midpoint, exactly ramp/2 after
* it starts, as A does, so each delay is exact whatever the levels.
.subckt at12t_dlyr_m A Y VPWR VGND VPB VNB
vy out VGND pwl(0 {stand_in_lift}
+ {rise_first+1.5*stand_in_rise_20} {stand_in_lift}
+ {rise_first+1.5*stand_in_rise_20+ramp/2} {vdd/2}
+ {rise_first+1.5*stand_in_rise_20+ramp} {vdd-stand_in_drop}
+ {fall_first+1.5*stand_in_fall} {vdd-stand_in_drop}
+ {fall_first+1.5*stand_in_fall+ramp/2} {vdd/2}
+ {fall_first+1.5*stand_in_fall+ramp} {stand_in_lift}
+ {rise_long+stand_in_rise_20} {stand_in_lift}
+ {rise_long+stand_in_rise_20+ramp/2} {vdd/2}
+ {rise_long+stand_in_rise_20+ramp} {vdd-stand_in_drop}
+ {fall_long+stand_in_fall} {vdd-stand_in_drop}
+ {fall_long+stand_in_fall+ramp/2} {vdd/2}
+ {fall_long+stand_in_fall+ramp} {stand_in_lift}
+ {rise_short+stand_in_rise_1} {stand_in_lift}
+ {rise_short+stand_in_rise_1+ramp/2} {vdd/2}
+ {rise_short+stand_in_rise_1+ramp} {vdd-stand_in_drop})
ry out Y 1
.ends at12t_dlyr_m
