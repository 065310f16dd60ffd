# at12t four-input nand

at12t::register at12t_nand4_1 at12t::draw_nand4_1

proc at12t::draw_nand4_1 {} {
    variable site_width
    variable track_x0
    set pl [p_length]

    # Both rows share one contacted pitch, set by the p devices: a contact
    # and two gaps of 0.05 um between gates. The n devices keep 0.15 um and
    # take the rest as a wider contact gap, which must lie on the grid.
    set pitch [expr {$pl + 0.27}]
    set gap_n [expr {($pl - 0.05) / 2.0}]
    if {abs(round($gap_n / 0.005) * 0.005 - $gap_n) > 1e-6} {
        error "at12t: at12t_nand4_1 needs a p-device length in 0.01 um steps, so that its n devices share the p devices' pitch; got $pl um"
    }
    set gap_n [format %.3f $gap_n]

    # the p row runs from 0.135 um inside the left edge: a contact, four
    # gates and five contacts, and the cell takes as many sites as it needs
    set x0 [expr {0.395 + $pl / 2.0}]
    set right [expr {$x0 + 3 * $pitch + $pl / 2.0 + 0.26}]
    set sites [expr {max(5, int(ceil(($right + 0.135) / $site_width - 1e-6)))}]
    begin at12t_nand4_1 $sites {A B C D Y VPWR VGND VPB VNB}

    # series n stack from VGND (left, gate D) to Y (right, gate A) and
    # parallel p devices
    set gates {}
    for {set i 0} {$i < 4} {incr i} {
        set x [format %.4f [expr {$x0 + $i * $pitch}]]
        lappend gates $x
        device nfet $x 0.675 0.65 0.15 -gap $gap_n
        device pfet $x 3.10 1.00 $pl
        vbar poly $x 0.9 2.7 0.15
    }
    lassign $gates xd xc xb xa
    set contacts {}
    for {set k 0} {$k < 5} {incr k} {
        lappend contacts [format %.4f [expr {$x0 - $pitch / 2.0 + $k * $pitch}]]
    }
    schematic cells/nand4.tcl [list \
        {MN1 Y A N1 VNB nfet 0.65 0.15} \
        {MN2 N1 B N2 VNB nfet 0.65 0.15} \
        {MN3 N2 C N3 VNB nfet 0.65 0.15} \
        {MN4 N3 D VGND VNB nfet 0.65 0.15} \
        [list MP1 Y A VPWR VPB pfet 1.00 $pl] \
        [list MP2 Y B VPWR VPB pfet 1.00 $pl] \
        [list MP3 Y C VPWR VPB pfet 1.00 $pl] \
        [list MP4 Y D VPWR VPB pfet 1.00 $pl]]

    # pin tracks: D, C and B on the first three, Y on the last and A
    # beside it
    set ty [expr {$track_x0 + ($sites - 1) * $site_width}]
    set ta [expr {$ty - $site_width}]

    # inputs on two staggered contact rows, so that neighbouring poly pads
    # keep their spacing
    poly_contact $xd 1.31 h {0.05 0.08}
    rect li1 0.145 1.225 $xd 1.615
    pin D 0.23 1.53

    poly_contact $xc 1.87 h {0.05 0.08}
    rect li1 0.605 1.785 $xc 1.955
    pin C 0.69 1.87

    poly_contact $xb 1.31 h {0.05 0.08}
    rect li1 1.065 1.225 $xb 1.615
    pin B 1.15 1.53

    # A's contact moves left of its gate by what the p device adds to the
    # length, which keeps its pad 0.21 um from gate B and its li1 clear of Y
    set xac [format %.3f [expr {$xa - ($pl - 0.15)}]]
    poly_contact $xac 1.87 v {0.05 0.08}
    set a_left [expr {min($ta, $xac) - 0.085}]
    set a_right [expr {max($ta, $xac) + 0.085}]
    rect li1 $a_left 1.785 $a_right 1.955
    pin A $ta 1.87

    # supplies: VGND at the stack's foot, VPWR between pairs of p devices
    vbar li1 [lindex $contacts 0] 0 0.35
    foreach k {0 2 4} {
        vbar li1 [lindex $contacts $k] 3.6 4.08
    }

    # output: the stack's top and the two p drains, joined below the p row.
    # Where A's pad comes within 0.17 um of the Y track, Y steps right past
    # it above y 1.365 um, overlapping 0.17 um so that the step keeps li1's
    # width, and its pin sits below the step.
    set top [lindex $contacts 4]
    rect li1 [expr {$top - 0.085}] 0.33 [expr {$ty + 0.085}] 1.02
    set y_left [expr {$a_right + 0.17}]
    if {$y_left > $ty - 0.085 + 1e-9} {
        vbar li1 $ty 0.33 1.535
        rect li1 $y_left 1.365 [expr {$y_left + 0.17}] 2.41
        set y_right [expr {$y_left + 0.17}]
    } else {
        vbar li1 $ty 0.33 2.41
        set y_right [expr {$ty + 0.085}]
    }
    foreach k {1 3} {
        vbar li1 [lindex $contacts $k] 2.24 2.62
    }
    rect li1 [expr {[lindex $contacts 1] - 0.085}] 2.24 $y_right 2.41
    pin Y $ty 1.19 output

    body_pins $ty 2.89 $ty 1.53
    finish
}
