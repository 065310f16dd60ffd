# at12t inverters

at12t::register at12t_inv_1 at12t::draw_inv_1

proc at12t::draw_inv_1 {} {
    set pl [p_length]
    begin at12t_inv_1 3 {A Y VPWR VGND VPB VNB}

    # devices: the p device at the template's length
    device nfet 0.69 0.675 0.65 0.15
    device pfet 0.69 3.03 1.00 $pl
    schematic cells/inv.tcl [list \
        {MN1 Y A VGND VNB nfet 0.65 0.15} \
        [list MP1 Y A VPWR VPB pfet 1.00 $pl]]

    # gate and input; above the contact the bar takes the p gate's length,
    # so that no notch opens between the pad and the gate
    vbar poly 0.69 1.0 2.21 0.15
    vbar poly 0.69 2.21 2.53 $pl
    poly_contact 0.69 2.21 h {0.05 0.08}
    pin A 0.69 2.21

    # supplies, on the source contacts
    vbar li1 0.48 0 0.35
    vbar li1 [expr {0.69 - $pl / 2.0 - 0.135}] 3.53 4.08

    # output
    rect li1 0.815 0.33 1.235 1.02
    rect li1 0.815 2.51 1.235 3.55
    vbar li1 1.15 0.33 3.55
    pin Y 1.15 1.53 output

    body_pins 0.23 3.23 0.23 1.19
    finish
}
