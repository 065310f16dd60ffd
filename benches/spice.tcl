# ngspice runs for the benches

namespace eval spice {
    variable ngspice ngspice

    # ngspice goes on after an operating point that did not converge and
    # after a failed measure, with only a message on standard error, so
    # these messages there fail the run
    variable failures {singular matrix|source stepping failed|solution failed|aborted|timestep too small|iteration limit|no convergence|^error}
}

proc spice::number {prefix text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$prefix: $what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc spice::finish {name channel} {
    variable running
    variable outputs
    append outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set outputs($name,status) "exit [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set outputs($name,status) "killed by [lindex $code 2]"
        } else {
            set outputs($name,status) $message
        }
    } else {
        set outputs($name,status) 0
    }
    incr running -1
}

# Write the folder's .spiceinit. ngspice sets its own OpenMP thread count
# from num_threads (two by default) and ignores OMP_NUM_THREADS, and two
# runs of two spinning threads on two cores took minutes for a 15 s deck.
proc spice::init_file {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "* one thread for each ngspice run"
    puts $channel "set num_threads=1"
    close $channel
}

# Run each {name deck log} with at most jobs ngspice at once, each with one
# thread in the deck's folder, and return name -> output. ngspice writes
# model checks (bsim4v5.out) to its working folder, hence the folder.
# Standard error goes to a file of its own next to the log, because
# ngspice's notes there can land inside a result line. Every run must exit
# 0 and name no failure on standard error but those that tolerated matches,
# which the caller must then catch in the output itself.
proc spice::run_decks {prefix runs jobs {tolerated {}}} {
    variable ngspice
    variable failures
    variable running
    variable outputs
    if {[auto_execok $ngspice] eq ""} {
        error "$prefix: $ngspice is not on the PATH"
    }
    array unset outputs
    set running 0
    set queue $runs
    while {[llength $queue] || $running > 0} {
        if {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue name deck log]
            set outputs($name) ""
            set folder [file dirname [file normalize $deck]]
            init_file $folder

            # Append to standard error, so that lines a deck adds to it
            # itself stay in order with ngspice's own
            set errors [file normalize [file rootname $log].err]
            file delete $errors
            set channel [open |[list env -C $folder OMP_NUM_THREADS=1 $ngspice -b [file tail $deck] \
                2>> $errors] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::finish $name $channel]
            incr running
            continue
        }
        vwait [namespace current]::running
    }
    set result {}
    foreach {name deck log} $runs {
        set channel [open $log w]
        puts -nonewline $channel $outputs($name)
        close $channel
        if {$outputs($name,status) ne "0"} {
            error "$prefix: ngspice on $deck stopped with $outputs($name,status), see $log"
        }
        set errors [file rootname $log].err
        set channel [open $errors r]
        set messages [read $channel]
        close $channel
        foreach line [split $messages \n] {
            set line [string trim $line]
            if {$tolerated ne "" && [regexp -- $tolerated $line]} {
                continue
            }
            if {[regexp -nocase -- $failures $line]} {
                error "$prefix: ngspice on $deck reports '$line', see $errors"
            }
        }
        dict set result $name $outputs($name)
    }
    return $result
}

# Return key -> value from the "TAG KEY VALUE" lines of one run's output.
# Every key must be printed once and be a number. where, if given, names
# the run in every message.
proc spice::parse {prefix tag output keys {where ""}} {
    if {$where ne ""} {
        set prefix "$prefix: $where"
    }
    set values {}
    foreach line [split $output \n] {
        set line [string trimright $line \r]
        if {![string match "$tag *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "$prefix: garbled result line '$line'"
        }
        set key [lindex $words 1]
        if {[dict exists $values $key]} {
            error "$prefix: result $key is printed twice"
        }
        dict set values $key [number $prefix [lindex $words 2] "result $key"]
    }
    set missing {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 6} {
        set missing [concat [lrange $missing 0 5] "and [expr {[llength $missing] - 6}] more"]
    }
    if {[llength $missing]} {
        error "$prefix: ngspice printed no value for [join $missing {, }]"
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            error "$prefix: unexpected result $key"
        }
    }
    return $values
}

# Read the solver options that signoff/at12t.toml gives every simulation.
# Every deck and configuration that the project writes takes them from
# here, so none can hold a copy that differs.
proc spice::options {prefix config} {
    set text [read_text $prefix $config "sign-off configuration"]
    set section ""
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]} $line -> section]} {
            continue
        }
        if {$section ne "spice" || ![regexp {^options\s*=} $line]} {
            continue
        }
        if {![regexp {^options\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> options]} {
            error "$prefix: $config line $number: garbled options line '$line'"
        }
        if {[string trim $options] eq ""} {
            error "$prefix: $config line $number: the options under \[spice\] are empty"
        }
        lappend found $options
    }
    if {[llength $found] > 1} {
        error "$prefix: $config has [llength $found] options lines under \[spice\]"
    }
    if {![llength $found]} {
        error "$prefix: $config has no options line under \[spice\]"
    }
    return [lindex $found 0]
}

# Read netlists and abstracts

proc spice::read_text {prefix path what} {
    if {![file isfile $path]} {
        error "$prefix: $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$prefix: $what $path is empty"
    }
    return $text
}

proc spice::subckt_ports {prefix path cell} {
    set text [read_text $prefix $path "netlist of $cell"]

    # Join continuation lines before reading the .subckt card
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [string equal -nocase [lindex $words 1] $cell]} {
            set ports [lrange $words 2 end]
            if {![llength $ports]} {
                error "$prefix: $cell in $path has no ports"
            }
            return $ports
        }
    }
    error "$prefix: $path holds no .subckt $cell"
}

proc spice::lef_size {prefix path cell} {
    set text [read_text $prefix $path "LEF for $cell"]
    if {![regexp -line -indices "^\\s*MACRO\\s+[string map {. \\.} $cell]\\s*\$" $text start]} {
        error "$prefix: $path has no MACRO $cell"
    }
    if {![regexp -line -indices -start [lindex $start 1] "^\\s*END\\s+[string map {. \\.} $cell]\\s*\$" $text end]} {
        error "$prefix: MACRO $cell in $path has no END"
    }
    set body [string range $text [lindex $start 1] [lindex $end 0]]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        error "$prefix: MACRO $cell in $path has no SIZE"
    }
    return [list [number $prefix $width "width of $cell"] [number $prefix $height "height of $cell"]]
}
