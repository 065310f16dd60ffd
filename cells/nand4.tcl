# at12t four-input nand

at12t::register at12t_nand4_1 at12t::draw_nand4_1

proc at12t::draw_nand4_1 {} {
    begin at12t_nand4_1 5 {A B C D Y VPWR VGND VPB VNB}

    # series n stack from VGND (left, gate D) to Y (right, gate A) and
    # parallel p devices, on one 0.42 um contacted pitch
    set gates {0.47 0.89 1.31 1.73}
    foreach x $gates {
        device nfet $x 0.675 0.65 0.15
        device pfet $x 3.10 1.00 0.15
        vbar poly $x 0.9 2.7 0.15
    }

    # inputs on two staggered contact rows, so that neighbouring poly pads
    # keep their spacing
    poly_contact 0.47 1.31 h {0.05 0.08}
    rect li1 0.145 1.225 0.315 1.615
    pin D 0.23 1.53

    poly_contact 0.89 1.87 h {0.05 0.08}
    rect li1 0.605 1.785 0.89 1.955
    pin C 0.69 1.87

    poly_contact 1.31 1.31 h {0.05 0.08}
    rect li1 1.065 1.225 1.235 1.615
    pin B 1.15 1.53

    poly_contact 1.73 1.87 v {0.05 0.08}
    rect li1 1.525 1.785 1.73 1.955
    pin A 1.61 1.87

    # supplies: VGND at the stack's foot, VPWR between pairs of p devices
    vbar li1 0.26 0 0.35
    foreach x {0.26 1.10 1.94} {
        vbar li1 $x 3.6 4.08
    }

    # output: the stack's top and the two p drains, joined below the p row
    vbar li1 2.07 0.33 2.41
    rect li1 1.855 0.33 2.155 1.02
    hbar li1 2.325 0.595 2.155
    foreach x {0.68 1.52} {
        vbar li1 $x 2.24 2.62
    }
    pin Y 2.07 1.53 output

    body_pins 2.07 2.89 2.07 1.19
    finish
}
