# Delay generator tests

source [file join [pwd] cells library.tcl]

namespace eval dlyr_test {
    variable scratch [file join [pwd] build tests dlyr]
}

# Extract a drawn cell and return its Mn2 segment lengths and reset count
proc dlyr_test::drawn {name} {
    variable scratch
    file mkdir $scratch
    set here [pwd]
    load $name
    cd $scratch
    set code [catch {
        extract all
        ext2spice lvs
        ext2spice -o $name.spice
    } message]
    cd $here
    if {$code} {error "dlyr test: extraction of $name failed: $message"}
    set in [open [file join $scratch $name.spice]]
    set text [read $in]
    close $in
    set segments {}
    set resets 0
    foreach line [split $text \n] {
        if {![regexp {^X\S+ .* (sky130_fd_pr__\S+) .*w=(\S+) l=(\S+)} $line -> model w l]} continue
        if {$model eq "sky130_fd_pr__nfet_01v8_lvt" && $w == [dict get $at12t::dlyr::resistor w]} {lappend segments [format %.3f $l]}
        if {$model eq "sky130_fd_pr__pfet_01v8" && $w == 0.42} {incr resets}
    }
    return [list [lsort -real $segments] $resets]
}

# Return a file's text
proc dlyr_test::read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Refused lengths draw nothing

tcltest::test dlyr-short {0.145 um is refused and nothing is drawn} -body {
    set code [catch {at12t::dlyr 0.145 at12t_dlyr_t145} message]
    list $code $message [cellname list exists at12t_dlyr_t145_draw]
} -result {1 {dlyr: length 0.145 um is below 0.15 um} 0}

tcltest::test dlyr-text {a length that is not a number is refused} -body {
    set code [catch {at12t::dlyr abc at12t_dlyr_tabc} message]
    list $code $message [cellname list exists at12t_dlyr_tabc_draw]
} -result {1 {dlyr: length 'abc' is not a number} 0}

tcltest::test dlyr-empty {an empty length is refused} -body {
    set code [catch {at12t::dlyr "" at12t_dlyr_tempty} message]
    list $code $message [cellname list exists at12t_dlyr_tempty_draw]
} -result {1 {dlyr: the length is empty} 0}

tcltest::test dlyr-too-long {one grid step past the longest length is refused} -body {
    set code [catch {at12t::dlyr 10.005 at12t_dlyr_tlong} message]
    list $code $message [cellname list exists at12t_dlyr_tlong_draw]
} -result {1 {dlyr: length 10.005 um does not fit in two rows; the longest is 10.000 um} 0}

# Lengths are judged as typed, before they are rounded to the grid
foreach {label length message} {
    below     0.1499 {dlyr: length 0.1499 um is below 0.15 um}
    milli     1e-3   {dlyr: length 1e-3 um is below 0.15 um}
    negative  -1     {dlyr: length -1 um is below 0.15 um}
    past      10.001 {dlyr: length 10.001 um does not fit in two rows; the longest is 10.000 um}
    inf       Inf    {dlyr: length 'Inf' is not a finite number}
    minus-inf -Inf   {dlyr: length '-Inf' is not a finite number}
    nan       NaN    {dlyr: length 'NaN' is not a finite number}
    overflow  1e400  {dlyr: length '1e400' is not a finite number}
    hex       0x10   {dlyr: length '0x10' is not a decimal number}
} {
    tcltest::test dlyr-typed-$label "length $length is refused as typed and nothing is drawn" -body {
        set name at12t_dlyr_typed_[string map {- _} $label]
        set code [catch {at12t::dlyr $length $name} message]
        list $code $message [cellname list exists ${name}_draw] [cellname list exists $name]
    } -result [list 1 $message 0 0]
}

tcltest::test dlyr-typed-leading-zero {a leading zero is read as decimal, not octal} -body {
    list [at12t::dlyr::length 010] [at12t::dlyr::length 08] [at12t::dlyr::length 0.15]
} -result {10.000 8.000 0.150}

# Names are checked before anything is drawn
foreach {label name message} {
    prefix    dly_x        {dlyr: cell name 'dly_x' must start with at12t_ and use lower case, digits and _}
    upper     at12t_Dly    {dlyr: cell name 'at12t_Dly' must start with at12t_ and use lower case, digits and _}
    inv       at12t_inv_1  {dlyr: at12t_inv_1 is a library cell, which only the library's build draws; give the delay cell another name}
    dlyr-m    at12t_dlyr_m {dlyr: at12t_dlyr_m is a library cell, which only the library's build draws; give the delay cell another name}
} {
    tcltest::test dlyr-name-$label "the name $name is refused and nothing is drawn" -body {
        set code [catch {at12t::dlyr 3.0 $name} message]
        list $code $message [cellname list exists ${name}_draw]
    } -result [list 1 $message 0]
}

# Names of the library's files are refused, in any case, and a name one
# letter longer is drawn
foreach {label name message} {
    site     at12t_site         {dlyr: at12t_site would share its file names with the library's lef/at12t_site.lef; give the delay cell another name}
    liberty  at12t_tt_025c_1v80 {dlyr: at12t_tt_025c_1v80 would share its file names with the library's lib/at12t_tt_025C_1v80.lib; give the delay cell another name}
    past-cell at12t_inv_1x      {}
} {
    tcltest::test dlyr-name-file-$label "the name $name is checked against the library's files" -body {
        set code [catch {at12t::dlyr 1.0 $name} message]
        list $code $message [expr {[cellname list exists ${name}_draw] ne "0"}]
    } -result [expr {$message eq "" ? [list 0 $name 1] : [list 1 $message 0]}]
}

tcltest::test dlyr-name-file-past {at12t_sites, one letter past the site's name, is drawn} -body {
    list [catch {at12t::dlyr 1.0 at12t_sites} message] $message
} -result {0 at12t_sites}

tcltest::test dlyr-name-file-folder {a file in any of the library's folders reserves its name, built ones too} -setup {
    set folder [file join $dlyr_test::scratch library]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder at12t_dlyr_tbuilt.spice] w]
    set saved $at12t::dlyr::library_folders
    set at12t::dlyr::library_folders [list [string range $folder [string length $::at12t_root/] end]]
} -body {
    set refused [catch {at12t::dlyr 1.0 at12t_dlyr_tbuilt} message]
    set drawn [catch {at12t::dlyr 1.0 at12t_dlyr_tbuilt2}]
    list $refused [string match "*would share its file names with the library's build/tests/dlyr/library/at12t_dlyr_tbuilt.spice*" $message] \
        [cellname list exists at12t_dlyr_tbuilt_draw] $drawn
} -cleanup {
    set at12t::dlyr::library_folders $saved
} -result {1 1 0 0}

tcltest::test dlyr-repeat {a second draw of a name is refused and the first cell stays as drawn} -body {
    at12t::dlyr 1.0 at12t_dlyr_trep
    load at12t_dlyr_trep
    set box [property FIXED_BBOX]
    set code [catch {at12t::dlyr 3.0 at12t_dlyr_trep} message]
    load at12t_dlyr_trep
    list $code $message [expr {[property FIXED_BBOX] eq $box}] \
        [lindex [split [dict get $at12t::schematics at12t_dlyr_trep] \n] 1] \
        [dlyr_test::drawn at12t_dlyr_trep]
} -result {1 {dlyr: at12t_dlyr_trep is already drawn in this Magic session; give the delay cell another name or draw it in a new run} 1 {* Mn2 L = 1.000 um in 4 segments: 0.250, 0.250, 0.250, 0.250 um} {{0.250 0.250 0.250 0.250} 5}}

tcltest::test dlyr-repeat-begun {a name that another generator began is refused} -body {
    at12t::begin at12t_dlyr_tbegun 3 {A Y VPWR VGND VPB VNB}
    set code [catch {at12t::dlyr 1.0 at12t_dlyr_tbegun} message]
    list $code $message
} -result {1 {dlyr: at12t_dlyr_tbegun is already drawn in this Magic session; give the delay cell another name or draw it in a new run}}

tcltest::test dlyr-repeat-held {a name that Magic already holds as a cell is refused} -body {
    cellname create at12t_dlyr_theld
    set code [catch {at12t::dlyr 1.0 at12t_dlyr_theld} message]
    list $code $message [cellname list exists at12t_dlyr_theld_draw]
} -result {1 {dlyr: at12t_dlyr_theld is already drawn in this Magic session; give the delay cell another name or draw it in a new run} 0}

# The registry alone draws a library cell's name

tcltest::test dlyr-registry-build {a registered delay cell is refused by name but built through at12t::build} -setup {
    at12t::register at12t_dlyr_treg {at12t::dlyr 1.0 at12t_dlyr_treg}
    set folder [file join $dlyr_test::scratch registry]
    file delete -force $folder
} -body {
    set code [catch {at12t::dlyr 1.0 at12t_dlyr_treg} message]
    at12t::build at12t_dlyr_treg $folder/gds $folder/lef $folder/schematics
    list $code [string match "*is a library cell*" $message] $at12t::building \
        [file exists $folder/gds/at12t_dlyr_treg.gds] [file exists $folder/lef/at12t_dlyr_treg.lef] \
        [file exists $folder/schematics/at12t_dlyr_treg.spice]
} -cleanup {
    dict unset at12t::generators at12t_dlyr_treg
} -result {1 1 {} 1 1 1}

tcltest::test dlyr-registry-failed {the registry's mark is cleared when its generator fails} -setup {
    at12t::register at12t_dlyr_tfail {at12t::dlyr abc at12t_dlyr_tfail}
} -body {
    set code [catch {at12t::build at12t_dlyr_tfail build/tests/gds build/tests/lef} message]
    list $code $message $at12t::building [catch {at12t::dlyr 1.0 at12t_dlyr_m}]
} -cleanup {
    dict unset at12t::generators at12t_dlyr_tfail
} -result {1 {dlyr: length 'abc' is not a number} {} 1}

tcltest::test dlyr-registry-dlyr-m {the build draws at12t_dlyr_m in a run of its own, equal to the committed schematic} -setup {
    set folder [file join $dlyr_test::scratch registry_m]
    file delete -force $folder
    set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).magicrc
} -body {
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc cells/build.tcl --gds $folder/gds \
        --lef $folder/lef --schematics $folder/schematics at12t_dlyr_m 2>@1} output]
    set built [file join $folder schematics at12t_dlyr_m.spice]
    set same 0
    if {[file exists $built]} {
        set same [expr {[dlyr_test::read_text $built] eq [dlyr_test::read_text schematics/at12t_dlyr_m.spice]}]
    }
    list $code [file exists $folder/gds/at12t_dlyr_m.gds] [file exists $folder/lef/at12t_dlyr_m.lef] $same
} -result {0 1 1 1}

# Drawn lengths and counts, read back from the extracted layout

tcltest::test dlyr-shortest {0.15 um draws one segment and two resets} -body {
    at12t::dlyr 0.15 at12t_dlyr_t150
    dlyr_test::drawn at12t_dlyr_t150
} -result {0.150 2}

tcltest::test dlyr-longest {10 um, the longest that fits in two rows, draws four segments} -body {
    at12t::dlyr 10 at12t_dlyr_t10
    dlyr_test::drawn at12t_dlyr_t10
} -result {{2.500 2.500 2.500 2.500} 5}

# Segment and reset counts on both sides of each change of count
foreach {length expected} {
    0.295 {1 2}  0.300 {2 3}
    0.445 {2 3}  0.450 {3 4}
    0.595 {3 4}  0.600 {4 5}
} {
    tcltest::test dlyr-count-$length "$length um draws [lindex $expected 0] segments and [lindex $expected 1] resets" -body {
        set name at12t_dlyr_c[string map {. p} $length]
        at12t::dlyr $length $name
        lassign [dlyr_test::drawn $name] segments resets
        list [llength $segments] $resets
    } -result $expected
}

tcltest::test dlyr-total {the drawn segments of 5.025 um add up to exactly 5.025 um, as in the schematic} -body {
    at12t::dlyr 5.025 at12t_dlyr_t5025
    lassign [dlyr_test::drawn at12t_dlyr_t5025] segments
    set total 0
    foreach l $segments {set total [expr {$total + round($l / 0.005)}]}
    list $segments [format %.3f [expr {$total * 0.005}]] \
        [lsort -real [at12t::dlyr::segments 5.025]]
} -result {{1.255 1.255 1.255 1.260} 5.025 {1.255 1.255 1.255 1.260}}

tcltest::test dlyr-odd-segment {a segment of an odd number of grid steps is drawn at its own length} -body {
    at12t::dlyr 0.155 at12t_dlyr_t155
    dlyr_test::drawn at12t_dlyr_t155
} -result {0.155 2}

# Grid rounding

tcltest::test dlyr-grid-down {a length 2.1 nm past the grid rounds down to it} -body {
    set name [at12t::dlyr 5.0271]
    list $name [lindex [split [dict get $at12t::schematics $name] \n] 1]
} -result {at12t_dlyr_5p025 {* Mn2 L = 5.025 um in 4 segments: 1.260, 1.255, 1.255, 1.255 um}}

tcltest::test dlyr-grid-up {a length 2.6 nm past the grid rounds up to the next step} -body {
    at12t::dlyr 5.0276
} -result at12t_dlyr_5p030

# Schematic

tcltest::test dlyr-schematic {the schematic names its generator and matches the template} -body {
    at12t::dlyr 5.025 at12t_dlyr_ts
    set text [dict get $at12t::schematics at12t_dlyr_ts]
    list [string match "* at12t_dlyr_ts schematic, written by cells/dlyr.tcl*" $text] \
        [expr {[string first [at12t::dlyr::netlist 5.025 -name at12t_dlyr_ts] $text] > 0}]
} -result {1 1}
