* nand4_1 output fall: one input against the whole word

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../extracted/at12t_nand4_1.spice
.option rshunt=1e12
.temp 25

vdd vpwr 0 1.8

* one input rises with the other three already high (A next to Y, D next to VGND)
va ina 0 pwl(0 0 2n 0 2.1n 1.8)
xa ina vpwr vpwr vpwr ya vpwr 0 vpwr 0 at12t_nand4_1
xla ya vpwr vpwr vpwr la vpwr 0 vpwr 0 at12t_nand4_1
vd ind 0 pwl(0 0 2n 0 2.1n 1.8)
xd vpwr vpwr vpwr ind yd vpwr 0 vpwr 0 at12t_nand4_1
xld yd vpwr vpwr vpwr ld vpwr 0 vpwr 0 at12t_nand4_1

* the whole word rises together from all low
vw inw 0 pwl(0 0 2n 0 2.1n 1.8)
xw inw inw inw inw yw vpwr 0 vpwr 0 at12t_nand4_1
xlw yw vpwr vpwr vpwr lw vpwr 0 vpwr 0 at12t_nand4_1

.control
set num_threads=1
tran 1p 4n
meas tran fall_a_ps trig v(ina) val=0.9 rise=1 targ v(ya) val=0.9 fall=1
meas tran fall_d_ps trig v(ind) val=0.9 rise=1 targ v(yd) val=0.9 fall=1
meas tran fall_word_ps trig v(inw) val=0.9 rise=1 targ v(yw) val=0.9 fall=1
let fall_a = fall_a_ps * 1e12
let fall_d = fall_d_ps * 1e12
let fall_word = fall_word_ps * 1e12
echo "fall_a_ps = $&fall_a"
echo "fall_d_ps = $&fall_d"
echo "fall_word_ps = $&fall_word"
.endc
.end
