* Ideal nand4 with the kit's port order: 20k up per input, 4 x 2.5k down,
* inputs A 2 fF, B 1 fF, C 1 fF, D 4 fF, leak 80M plus A 10M, B 20M, C 40M, D 80M

.subckt ideal_nand4 A B C D VGND VNB VPB VPWR Y
emid mid VGND VPWR VGND 0.5
supa VPWR Y mid A ideal_nand4_up
supb VPWR Y mid B ideal_nand4_up
supc VPWR Y mid C ideal_nand4_up
supd VPWR Y mid D ideal_nand4_up
sdowna Y n1 A mid ideal_nand4_down
sdownb n1 n2 B mid ideal_nand4_down
sdownc n2 n3 C mid ideal_nand4_down
sdownd n3 VGND D mid ideal_nand4_down
cina A VGND 2f
cinb B VGND 1f
cinc C VGND 1f
cind D VGND 4f
rleak VPWR VGND 80meg
sleaka VPWR VGND A mid ideal_nand4_leak_a
sleakb VPWR VGND B mid ideal_nand4_leak_b
sleakc VPWR VGND C mid ideal_nand4_leak_c
sleakd VPWR VGND D mid ideal_nand4_leak_d
.model ideal_nand4_up sw vt=0 vh=0 ron=20k roff=1e15
.model ideal_nand4_down sw vt=0 vh=0 ron=2.5k roff=1e15
.model ideal_nand4_leak_a sw vt=0 vh=0 ron=10meg roff=1e15
.model ideal_nand4_leak_b sw vt=0 vh=0 ron=20meg roff=1e15
.model ideal_nand4_leak_c sw vt=0 vh=0 ron=40meg roff=1e15
.model ideal_nand4_leak_d sw vt=0 vh=0 ron=80meg roff=1e15
.ends ideal_nand4
