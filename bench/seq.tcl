set root [file dirname [file dirname [file normalize [info script]]]]
set dir $::env(SIGNOFF_DIR)
file mkdir $dir

set vvp [file join $dir seq_reset_tb.vvp]
exec iverilog -g2012 -o $vvp [file join $root rtl qosc_seq.sv] [file join $root tests seq_reset_tb.sv] 2>@1
set log [exec vvp -n $vvp 2>@1]
set channel [open [file join $dir seq_reset_tb.log] w]
puts $channel $log
close $channel

if {![regexp -line {^seq_reset_tb: (\d+) unknown outputs after reset$} $log -> unknowns]} {
    puts stderr "the reset test printed no count of unknown outputs"
    exit 1
}
puts "reset_unknowns = $unknowns"

# the bench around the model, with the typical corner's fitted parameters
set params [file join $root model params_tt.txt]
if {![file isfile $params]} {
    puts stderr "$params not found"
    exit 1
}
set channel [open $params r]
set plusargs {}
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^\+\w+=\S+$} $line]} {
        puts stderr "$params: not a plusarg: $line"
        exit 1
    }
    lappend plusargs $line
}
close $channel
if {[llength $plusargs] == 0} {
    puts stderr "$params holds no parameters"
    exit 1
}

# model/ also holds the model's own testbench, so the top is named
set vvp [file join $dir seq_tb.vvp]
exec iverilog -g2012 -s seq_tb -o $vvp [file join $root rtl qosc_seq.sv] {*}[lsort [glob [file join $root model *.sv]]] \
    [file join $root bench seq_tb.sv] 2>@1

# loop_gain goes first, because the first match of a plusarg wins
set failures 0
foreach {name gain} {running 1 dead 0} {
    set status [catch {exec vvp -n $vvp +loop_gain=$gain {*}$plusargs 2>@1} log]
    set channel [open [file join $dir seq_tb_$name.log] w]
    puts $channel $log
    close $channel
    foreach line [lsearch -all -inline -glob [split $log \n] FAIL*] {
        puts stderr "$name loop: $line"
    }
    if {$status} {
        puts stderr "the $name loop's bench did not run to its end:\n[join [lrange [split $log \n] end-3 end] \n]"
        exit 1
    }
    if {![regexp -line {^seq_tb: (\d+) failures$} $log -> count]} {
        puts stderr "the $name loop's bench printed no count of failures"
        exit 1
    }
    incr failures $count
}
puts "failures = $failures"

# a second burst with en rising at several points of a clk period, on the rtl and on the routed
# netlist with the kit's cell models, whose specify blocks iverilog cannot read
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set designs [dict create rtl [list [file join $root rtl qosc_seq.sv]] \
    gates [list [file join $root flow qosc_seq_routed.v] [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]]
dict for {name sources} $designs {
    set vvp [file join $dir seq_burst_$name.vvp]
    if {[catch {exec iverilog -g2012 -gno-specify -s seq_burst_tb -o $vvp {*}$sources [file join $root bench seq_burst_tb.sv] 2>@1} message]} {
        puts stderr "the $name burst bench did not compile:\n$message"
        exit 1
    }
    set errors 0
    foreach phase {1 7 15 19 27} {
        set log [exec vvp -n $vvp +phase=$phase 2>@1]
        set channel [open [file join $dir seq_burst_${name}_$phase.log] w]
        puts $channel $log
        close $channel
        if {![regexp -line {^seq_burst: phase \S+ ns, (\d+) errors$} $log -> count]} {
            puts stderr "the $name burst bench printed no count of errors at phase $phase"
            exit 1
        }
        foreach line [lsearch -all -inline -glob [split $log \n] {seq_burst: burst*}] {
            puts stderr "$name, en $phase ns into the clk period: [string range $line 11 end]"
        }
        incr errors $count
    }
    puts "${name}_kick_errors = $errors"
}
