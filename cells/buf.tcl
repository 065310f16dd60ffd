# at12t buffers

at12t::register at12t_buf_2 at12t::draw_buf_2

proc at12t::draw_buf_2 {} {
    begin at12t_buf_2 5 {A X VPWR VGND VPB VNB}

    # input stage, drain on the left so its source is shared with the output
    # stage; it has the output fingers' widths because a narrower diffusion
    # would leave its gate beside the wider one
    device nfet 0.69 0.675 0.65 0.15
    device pfet 0.69 3.03 1.00 0.15

    # output stage as two single devices sharing the drain; the generator's
    # two-finger device adds interleaved gate contacts at this length
    foreach x {1.13 1.57} {
        device nfet $x 0.675 0.65 0.15
        device pfet $x 3.03 1.00 0.15
        vbar poly $x 0.9 2.6 0.15
    }

    # input
    vbar poly 0.69 0.7 2.6 0.15
    poly_contact 0.69 2.21 h {0.05 0.08}
    pin A 0.69 2.21

    # inner node to the output gates
    rect li1 0.145 0.33 0.555 1.02
    rect li1 0.145 2.51 0.555 3.55
    vbar li1 0.23 0.33 3.55
    hbar li1 1.74 0.145 1.215
    hbar poly 1.74 1.055 1.645 0.15
    poly_contact 1.13 1.74 v {0.05 0.08}

    # supplies
    foreach x {0.91 1.79} {
        vbar li1 $x 0 0.35
        vbar li1 $x 3.5 4.08
    }

    # output
    rect li1 1.265 0.33 1.435 1.39
    rect li1 1.265 1.22 1.695 1.39
    vbar li1 1.61 1.22 2.31
    rect li1 1.265 2.14 1.695 2.31
    rect li1 1.265 2.14 1.435 3.55
    pin X 1.61 1.87 output

    body_pins 0.69 3.91 0.69 0.17
    finish
}
