# at12t well tap

at12t::register at12t_tap at12t::draw_tap

proc at12t::draw_tap {} {
    begin at12t_tap 1 {VPWR VGND VPB VNB}
    schematic cells/tap.tcl {}

    # p+ island round the p-well tap and n+ island round the n-well tap, each
    # kept 0.38 um from the same implant of the logic cells beside it, and
    # strips across the rails that match the logic cells' n+ and p+ there
    implants {{-0.19 0.19} {2.59 3.89}} {{0.19 1.83} {3.89 4.27}}

    # p-well tap to VGND
    rect psd 0.145 0.33 0.315 1.53
    rect psc 0.145 0.45 0.315 1.41
    rect li1 0.145 0 0.315 1.53

    # n-well tap to VPWR
    rect nsd 0.145 2.72 0.315 3.76
    rect nsc 0.145 2.84 0.315 3.64
    rect li1 0.145 2.72 0.315 4.08

    body_pins 0.23 2.38 0.23 1.87
    finish "CORE WELLTAP"
}
