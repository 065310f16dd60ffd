# at12t row fill

at12t::register at12t_fill_1 [list at12t::draw_fill 1]
at12t::register at12t_fill_2 [list at12t::draw_fill 2]

# Draw a fill cell of one or two sites: the rails, a full-width n-well and
# the template's implants, so that a gap between placed cells keeps the
# wells and implants of the row continuous. It holds no device and no tie.
proc at12t::draw_fill {sites} {
    if {$sites ni {1 2}} {
        error "at12t: a fill cell is one or two sites wide, got '$sites'"
    }
    begin at12t_fill_$sites $sites {VPWR VGND VPB VNB}
    schematic cells/fill.tcl {}

    # label the body pins in the middle of the first site
    body_pins 0.23 3.23 0.23 1.19
    finish "CORE SPACER"
}
