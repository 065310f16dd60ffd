# at12t buffers

at12t::register at12t_buf_2 at12t::draw_buf_2

proc at12t::draw_buf_2 {} {
    begin at12t_buf_2 4 {A X VPWR VGND VPB VNB}

    # input stage, a third of the output stage's gate width, aligned to the
    # outer edge of each diffusion and sharing its source with out1
    device nfet 0.47 0.56 0.42 0.15
    device pfet 0.47 3.275 0.65 0.15
    vbar poly 0.47 0.85 2.9 0.15

    # output stage as two devices sharing X; out1's drain is left open so that
    # its wider diffusion steps back 0.075 um from the input gate, and the
    # shared contact sits on the input device
    device nfet 0.945 0.675 0.65 0.15 -drain open
    device pfet 0.945 3.10 1.00 0.15 -drain open
    device nfet 1.365 0.675 0.65 0.15
    device pfet 1.365 3.10 1.00 0.15
    foreach x {0.945 1.365} {
        vbar poly $x 0.9 2.7 0.15
    }

    # input, on a poly stub left of the input gate
    poly_contact 0.32 1.87 v {0.05 0.08}
    rect li1 0.145 1.785 0.405 1.955
    pin A 0.23 1.87

    # inner node: both input drains to the output gates' contact
    vbar li1 0.26 0.33 1.13
    vbar li1 0.26 2.59 3.62
    rect li1 0.175 0.96 0.895 1.13
    rect li1 0.175 2.59 0.895 2.76
    rect li1 0.72 0.96 0.89 2.76
    hbar poly 1.87 0.755 1.44 0.15
    poly_contact 0.89 1.87 v {0.05 0.08}
    rect li1 0.72 1.705 0.975 2.035

    # supplies
    foreach x {0.68 1.575} {
        vbar li1 $x 0 0.35
        vbar li1 $x 3.6 4.08
    }

    # output: a bar right of the X contacts, out to a pin track
    rect li1 1.145 0.33 1.315 3.62
    rect li1 1.145 1.785 1.695 1.955
    pin X 1.61 1.87 output

    body_pins 1.61 2.38 1.61 1.36
    finish
}
