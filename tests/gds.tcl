# GDS reader for tests

namespace eval gds {}

# Decode an eight-byte GDS real (excess-64, base-16 exponent)
proc gds::real8 {bytes} {
    binary scan $bytes cu1cu7 head mantissa
    set sign [expr {$head & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($head & 0x7f) - 64}]
    set value 0.0
    set scale [expr {1.0 / 256.0}]
    foreach byte $mantissa {
        set value [expr {$value + $byte * $scale}]
        set scale [expr {$scale / 256.0}]
    }
    return [expr {$sign * $value * pow(16.0, $exponent)}]
}

# Return a dict from "layer/datatype" to a list of boundary boxes in um,
# each {x1 y1 x2 y2}. Paths, texts and references are skipped; a boundary
# that is not an upright rectangle is an error, so that no shape is lost.
proc gds::boxes {path} {
    if {![file exists $path]} {
        error "gds: no file $path"
    }
    set in [open $path rb]
    set data [read $in]
    close $in
    set shapes [dict create]
    set unit ""
    set offset 0
    set size [string length $data]
    set element ""
    set ended 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucucu length type kind
        if {$length < 4 || $offset + $length > $size} {
            error "gds: bad record of $length bytes at byte $offset of $path"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $type {
            3 {set unit [expr {[real8 [string range $body 8 15]] * 1e6}]}
            8 {set element boundary; set layer ""; set datatype ""; set points {}}
            13 {binary scan $body S layer}
            14 {binary scan $body S datatype}
            16 {if {$element eq "boundary"} {binary scan $body I* points}}
            17 {
                if {$element eq "boundary"} {
                    if {$unit eq ""} {error "gds: $path has no UNITS record before its shapes"}
                    set xs {}
                    set ys {}
                    foreach {x y} $points {
                        lappend xs [expr {$x * $unit}]
                        lappend ys [expr {$y * $unit}]
                    }
                    if {[llength $points] != 10 || [llength [lsort -unique $xs]] != 2
                            || [llength [lsort -unique $ys]] != 2} {
                        error "gds: a boundary on $layer/$datatype in $path is not a rectangle: $points"
                    }
                    dict lappend shapes $layer/$datatype [list \
                        [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                }
                set element ""
            }
            4 {set ended 1; break}
        }
        incr offset $length
    }
    if {!$ended} {
        error "gds: $path ends at byte $offset without its ENDLIB record"
    }
    if {$unit eq ""} {
        error "gds: $path has no UNITS record"
    }
    return $shapes
}

# Tell whether a point lies inside any of the boxes
proc gds::covers {boxes x y} {
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {return 1}
    }
    return 0
}
