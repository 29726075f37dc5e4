namespace eval rules {
    variable script [file join [file dirname [file normalize [info script]]] rules.py]
}

# lu.b and wide-metal spacing counts of one gds, as a dict
proc rules::measure {gds} {
    variable script
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so KLayout's Python cannot be found"
    }
    if {[catch {exec $::env(PYTHON_EXE) $script $gds 2>@1} output]} {
        error "rule scripts failed on $gds: $output"
    }
    set counts [dict create]
    if {![regexp -line {^top_cell = (\S+)$} $output -> top]} {
        error "rule scripts printed no top cell for $gds: $output"
    }
    dict set counts top_cell $top
    foreach name {lub_violations wide_space_violations} {
        if {![regexp -line "^$name = (\\d+)\$" $output -> count]} {
            error "rule scripts printed no $name for $gds: $output"
        }
        dict set counts $name $count
    }
    return $counts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/rules.tcl LAYOUT.gds"
        exit 1
    }
    if {[catch {rules::measure [lindex $argv 0]} counts]} {
        puts stderr $counts
        exit 1
    }

    # under signoff, the layout measured must be the cell whose netlist is signed off
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set channel [open $::env(SIGNOFF_NETLIST) r]
        set netlist [read $channel]
        close $channel
        set top [dict get $counts top_cell]
        if {![regexp -line -nocase "^\\.subckt\\s+$top\\s" $netlist]} {
            puts stderr "the netlist $::env(SIGNOFF_NETLIST) holds no subcircuit $top, the top cell of [lindex $argv 0]"
            exit 1
        }
    }
    foreach name {lub_violations wide_space_violations} {
        puts "$name = [dict get $counts $name]"
    }
}
