# at12t cell library

set at12t_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $at12t_root tech at12t.tcl]
foreach generator [lsort [glob [file join $at12t_root cells *.tcl]]] {
    if {[file tail $generator] ni {build.tcl library.tcl}} {source $generator}
}
unset generator

# Draw one registered cell. Only here may a generator take a library
# cell's name, so the name is marked while its generator runs.
proc at12t::generate {name} {
    variable generators
    variable building
    if {![dict exists $generators $name]} {
        error "at12t: unknown cell '$name', known cells are [known_cells]"
    }
    set building $name
    try {
        {*}[dict get $generators $name]
    } finally {
        set building ""
    }
}

# Build one registered cell and write its GDS, LEF and any schematic
proc at12t::build {name gdsdir lefdir {schematicdir ""}} {
    generate $name
    write_views $gdsdir $lefdir $schematicdir
}
