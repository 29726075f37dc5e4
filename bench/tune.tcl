source [file join [file dirname [info script]] .. tcl bench.tcl]

set vc_low 1.85
set vc_high 3.0
set high {enable 0.2e-6 step 4.2e-6 stop 7.2e-6 window 1.5e-6 tstep 2n}
set low {enable 0.2e-6 step 12.2e-6 stop 26.2e-6 window 5e-6 tstep 4n}

# a point's frequency counts only on a steady oscillation of the right size
set smallest_allowed 0.45
set largest_allowed 0.55

bench::setup
set points [list \
    f_high_min_mhz high $vc_low $high \
    f_high_max_mhz high $vc_high $high \
    f_low_min_mhz low $vc_low $low \
    f_low_max_mhz low $vc_high $low]

# the four points run at once, one thread each
set decks {}
foreach {figure range vc timing} $points {
    lappend decks [bench::fixed_vc_deck $figure $vc $range $timing]
}
set results [bench::ngspice_each {*}$decks]

set amplitudes {}
set overshoots {}
set after_kick {}
set excursions {}
# a point whose run stops gives none of its figures, nor any figure taken over every point
foreach {figure range vc timing} $points {status text} $results {
    set point_name [string map {_mhz ""} $figure]
    if {$status ne "ok"} {
        puts stderr "no $figure: $text"
        continue
    }
    if {[catch {bench::fixed_vc_result $figure $timing} point]} {
        puts stderr "no $figure: $point"
        continue
    }
    dict with point {}
    if {$amp_min >= $smallest_allowed && $amp_max <= $largest_allowed} {
        bench::figure $figure [expr {$frequency / 1e6}]
    } else {
        puts stderr [format "no %s: %.4f MHz on an amplitude of %.0f to %.0f mV" \
            $figure [expr {$frequency / 1e6}] [expr {$amp_min * 1e3}] [expr {$amp_max * 1e3}]]
    }
    bench::figure ${point_name}_amp_min_mv [expr {$amp_min * 1e3}]
    bench::figure ${point_name}_amp_max_mv [expr {$amp_max * 1e3}]
    lappend amplitudes $amp_min $amp_max
    if {$ready ne ""} {
        bench::figure ${point_name}_ready_us [expr {$ready * 1e6}]
    } else {
        puts stderr "$figure: READY did not rise"
    }
    bench::figure ${point_name}_iq_balance_pct [expr {([dict get $point iq_balance] - 1) * 100}]
    foreach {key label list} {amp_after_kick amp_after_kick_mv after_kick q_excursion q_excursion_mv excursions} {
        if {[dict exists $point $key]} {
            bench::figure ${point_name}_$label [expr {[dict get $point $key] * 1e3}]
            lappend $list [dict get $point $key]
        }
    }
    if {[dict exists $point overshoot]} {
        bench::figure ${point_name}_overshoot_pct $overshoot
        lappend overshoots $overshoot
    }
}
if {[llength $amplitudes] < 8} {
    puts stderr "amplitude extremes left out: a tuning point gave no oscillation"
} else {
    bench::figure amp_min_mv [expr {[tcl::mathfunc::min {*}$amplitudes] * 1e3}]
    bench::figure amp_max_mv [expr {[tcl::mathfunc::max {*}$amplitudes] * 1e3}]
}
if {[llength $overshoots] < 4} {
    puts stderr "overshoot left out: a tuning point gave no step response"
} else {
    bench::figure agc_overshoot_pct [tcl::mathfunc::max {*}$overshoots]
}
foreach {list label what} {after_kick amp_after_kick_mv "largest amplitude after kick" excursions q_excursion_mv "excursion of q's mean"} {
    if {[llength [set $list]] < 4} {
        puts stderr "$what left out: a tuning point gave no figure"
    } else {
        bench::figure $label [expr {[tcl::mathfunc::max {*}[set $list]] * 1e3}]
    }
}
