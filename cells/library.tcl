# at12t cell library

set at12t_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $at12t_root tech at12t.tcl]
foreach generator [lsort [glob [file join $at12t_root cells *.tcl]]] {
    if {[file tail $generator] ni {build.tcl library.tcl}} {source $generator}
}
unset generator

# Build one registered cell and write its GDS and LEF
proc at12t::build {name gdsdir lefdir} {
    variable generators
    if {![dict exists $generators $name]} {
        error "at12t: unknown cell '$name', known cells are [known_cells]"
    }
    {*}[dict get $generators $name]
    write_views $gdsdir $lefdir
}
