# at12t four-input nand

at12t::register at12t_nand4_1 at12t::draw_nand4_1

proc at12t::draw_nand4_1 {} {
    begin at12t_nand4_1 6 {A B C D Y VPWR VGND VPB VNB}

    # series n stack from VGND (left, gate D) to Y (right, gate A) and
    # parallel p devices, both at the contacted pitch
    set gates {0.69 1.13 1.57 2.01}
    foreach x $gates {
        device nfet $x 0.675 0.65 0.15
        device pfet $x 3.10 1.00 0.15
        vbar poly $x 0.9 2.7 0.15
    }

    # inputs on two staggered contact rows
    foreach x $gates name {D C B A} track {0.69 1.15 1.61 2.07} row {high low high low} {
        if {$row eq "high"} {
            poly_contact $x 1.87 h {0.05 0.08}
            pin $name $track 1.87
        } else {
            poly_contact $x 1.31 h {0.05 0.08}
            rect li1 [expr {$x - 0.085}] 1.31 [expr {$track + 0.085}] 1.615
            pin $name $track 1.53
        }
    }

    # supplies
    vbar li1 0.47 0 0.35
    foreach x {0.47 1.35 2.23} {
        vbar li1 $x 3.6 4.08
    }

    # output
    rect li1 2.145 0.33 2.615 1.02
    vbar li1 2.53 0.33 2.34
    hbar li1 2.255 0.825 2.615
    vbar li1 0.91 2.17 2.62
    vbar li1 1.79 2.17 2.62
    pin Y 2.53 1.53 output

    body_pins 0.23 3.57 0.23 1.19
    finish
}
