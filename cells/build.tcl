# at12t cell build

source [file join [file dirname [file normalize [info script]]] library.tcl]

# Read the command line after the script's own name
proc at12t::build_main {argv} {
    set script [lsearch -glob $argv *build.tcl]
    set args [lrange $argv [expr {$script + 1}] end]
    set gdsdir build/gds
    set lefdir build/lef
    set names {}
    while {[llength $args]} {
        set args [lassign $args word]
        switch -- $word {
            --gds {set args [lassign $args gdsdir]}
            --lef {set args [lassign $args lefdir]}
            default {lappend names $word}
        }
    }
    if {$gdsdir eq "" || $lefdir eq ""} {
        error "at12t: --gds and --lef need a folder"
    }
    if {$names eq ""} {
        error "at12t: no cell named; known cells are [known_cells]"
    }
    if {$names eq "all"} {set names [known_cells]}

    at12t::write_site_lef [file join $lefdir at12t_site.lef]
    puts "build: site at12t written"

    foreach name $names {
        set start [::tcl::clock::milliseconds]
        build $name $gdsdir $lefdir
        set seconds [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]
        puts [format "build: %s written (%.1f s)" $name $seconds]
    }
}

if {[catch {at12t::build_main $argv}]} {
    puts stderr $::errorInfo
    exit 2
}
exit 0
