source [file join [file dirname [info script]] .. tcl bench.tcl]

namespace eval active {
    variable blocks {}
}

# each block of the top netlist on its own vdda branch, so that its share can be read
proc active::split_supply {text} {
    variable blocks
    set lines {}
    set meters {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match {.subckt qosc *} $line]} {
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            lappend lines {*}$meters
            set inside 0
        } elseif {$inside && [regexp {^(x\S+)\s.*\svdda(\s|$)} $line -> instance]} {
            set line [regsub -all {(^|\s)vdda(?=\s|$)} $line "\\1vdda_$instance"]
            lappend meters "vm_$instance vdda vdda_$instance 0"
            lappend blocks $instance
        }
        lappend lines $line
    }
    if {[llength $blocks] == 0} {
        error "no block of the top netlist takes vdda"
    }
    join $lines \n
}

bench::setup
set body "
xdut vdda 0 vddd vc vref en rstn range clk outi outq ready timeout qosc
vdda vdda 0 pwl(0 0 0.1u {vdd})
vddd vddd 0 pwl(0 0 0.1u {vddd})
vvc vcs 0 3.0
rvc vcs vc 10k
vvref vrefs 0 0.5
rvref vrefs vref 2k
ven ens 0 pwl(0 0 0.2u 0 0.201u {vddd})
ren ens en 200
vrst rsts 0 {vddd}
rrst rsts rstn 200
vrange ranges 0 {vddd}
rrange ranges range 200
vclk clks 0 pulse(0 {vddd} 0 1n 1n 19n 40n)
rclk clks clk 200
cli outi 0 2p
clq outq 0 2p
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SAVE@
tran 1n 4u uic
@MEASURES@
.endc"

# the deck is written first, then its top netlist is split by block
set file [bench::deck active "active: supply current running, high range, vc at its maximum" $body]
set channel [open $file r]
set text [active::split_supply [read $channel]]
close $channel

set currents [list i(vdda) i(vddd)]
set measures [list "meas tran total avg i(vdda) from=3u to=4u" "meas tran logic avg i(vddd) from=3u to=4u" \
    "meas tran qpp pp v(outq) from=3u to=4u"]
foreach instance $active::blocks {
    lappend currents i(v.xdut.vm_$instance)
    lappend measures "meas tran $instance avg i(v.xdut.vm_$instance) from=3u to=4u"
}
lappend measures "echo \"total = \$&total\"" "echo \"logic = \$&logic\"" "echo \"qpp = \$&qpp\""
foreach instance $active::blocks {
    lappend measures "echo \"$instance = \$&$instance\""
}
set text [string map [list @SAVE@ "save [join $currents] v(outq)" @MEASURES@ [join $measures \n]] $text]
set channel [open $file w]
puts -nonewline $channel $text
close $channel

set log [lindex [bench::ngspice $file] 0]

# a measure that did not run leaves no line, so every name must be found
proc active::value {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "active: no value for $name"
    }
    return $value
}

set total [expr {-([active::value $log total] + [active::value $log logic])}]
bench::figure idd_ma [expr {$total * 1e3}]
bench::figure outq_pp_v [active::value $log qpp]
bench::figure idd_logic_ua [expr {-[active::value $log logic] * 1e6}]
set shares 0.0
foreach instance $active::blocks {
    set share [expr {[active::value $log $instance] * 1e6}]
    set shares [expr {$shares + $share}]
    bench::figure idd_[string range $instance 1 end]_ua $share
}

# the branches must add up to the analog supply's own current
set analog [expr {-[active::value $log total] * 1e6}]
if {abs($shares - $analog) > 0.01 * $analog} {
    error [format "active: the blocks draw %.1f uA but vdda gives %.1f uA" $shares $analog]
}
