# at12t buffers

at12t::register at12t_buf_2 at12t::draw_buf_2

proc at12t::draw_buf_2 {} {
    variable site_width
    set pl [p_length]

    # Three gates on one contacted pitch, set by the p devices: the input
    # stage left, the two halves of the output stage right, sharing X. The
    # n devices keep 0.15 um and take the rest as a wider contact gap, which
    # must lie on the grid.
    set gap_n [expr {($pl - 0.05) / 2.0}]
    if {abs(round($gap_n / 0.005) * 0.005 - $gap_n) > 1e-6} {
        error "at12t: at12t_buf_2 needs a p-device length in 0.01 um steps, so that its n devices share the p devices' pitch; got $pl um"
    }
    set gap_n [format %.3f $gap_n]

    # The input stage has the output halves' widths, so that every
    # diffusion is one strip with no step: a step must lie 0.075 um from
    # the narrow gate and 0.25 um from the wide one, which at 0.17 um would
    # not fit in four sites. The strip starts 0.135 um inside the left edge.
    set pitch [expr {$pl + 0.27}]
    set x_in [format %.4f [expr {0.395 + $pl / 2.0}]]
    set x_o1 [format %.4f [expr {$x_in + $pitch}]]
    set x_o2 [format %.4f [expr {$x_o1 + $pitch}]]
    set right [expr {$x_o2 + $pl / 2.0 + 0.26}]
    set sites [expr {max(4, int(ceil(($right + 0.135) / $site_width - 1e-6)))}]
    begin at12t_buf_2 $sites {A X VPWR VGND VPB VNB}

    foreach x [list $x_in $x_o1 $x_o2] {
        device nfet $x 0.675 0.65 0.15 -gap $gap_n
        device pfet $x 3.10 1.00 $pl
        vbar poly $x 0.9 2.7 0.15
    }
    schematic cells/buf.tcl [list \
        {MN1 XB A VGND VNB nfet 0.65 0.15} \
        [list MP1 XB A VPWR VPB pfet 1.00 $pl] \
        {MN2 X XB VGND VNB nfet 0.65 0.15} \
        {MN3 X XB VGND VNB nfet 0.65 0.15} \
        [list MP2 X XB VPWR VPB pfet 1.00 $pl] \
        [list MP3 X XB VPWR VPB pfet 1.00 $pl]]

    # contact centres, the same in both rows: the inner node left of the
    # input gate, the shared supply contact right of it, X between the
    # output gates and the far supply contact
    set inner [expr {$x_in - $pitch / 2.0}]
    set shared [expr {$x_in + $pitch / 2.0}]
    set far [expr {$x_o2 + $pitch / 2.0}]

    # X's bar runs 0.17 um clear of the inner node's pad (below) and of the
    # far contact's li1, which leaves room only from 0.17 um up
    set x_pc [format %.3f [expr {$x_in + 0.42}]]
    set bar [expr {$x_pc + 0.085 + 0.17}]
    if {$far - 0.085 - ($bar + 0.17) < 0.17 - 1e-6} {
        error "at12t: at12t_buf_2 has no room for its X bar between the inner node's pad and the far supply contact at a p-device length of $pl um; it needs 0.17 um or more"
    }

    # input, on a poly stub left of the input gate
    poly_contact 0.32 1.87 v {0.05 0.08}
    rect li1 0.145 1.785 0.405 1.955
    pin A 0.23 1.87

    # inner node: both input drains to the output gates' contact, which
    # sits 0.21 um of poly spacing right of the input gate. The contacts'
    # li1 reaches 1.02 um in the n row and down to 2.595 um in the p row,
    # so the bars that cross over the input gate keep 0.17 um from them.
    # The p contacts' li1 starts 0.58 um above the row's edge at 2.58 um.
    vbar li1 $inner 0.33 1.36
    vbar li1 $inner 2.24 3.62
    rect li1 [expr {$inner - 0.085}] 1.19 [expr {$x_pc + 0.005}] 1.36
    rect li1 [expr {$inner - 0.085}] 2.24 [expr {$x_pc + 0.005}] 2.41
    rect li1 [expr {$x_pc - 0.17}] 1.19 $x_pc 2.41
    hbar poly 1.87 [expr {$x_pc - 0.135}] [expr {$x_o2 + 0.075}] 0.15
    poly_contact $x_pc 1.87 v {0.05 0.08}
    rect li1 [expr {$x_pc - 0.17}] 1.705 [expr {$x_pc + 0.085}] 2.035

    # supplies
    foreach x [list $shared $far] {
        vbar li1 $x 0 0.35
        vbar li1 $x 3.6 4.08
    }

    # output: the bar over the X contacts, out to a pin track
    rect li1 $bar 0.33 [expr {$bar + 0.17}] 3.62
    rect li1 $bar 1.785 1.695 1.955
    pin X 1.61 1.87 output

    body_pins 1.61 2.38 1.61 1.36
    finish
}
