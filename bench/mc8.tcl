source [file join [file dirname [info script]] .. tcl bench.tcl]

set vc [bench::vc_8mhz mc8]
set frequency 8e6
set timing {enable 0.2e-6 stop 6.2e-6 window 1.2e-6 tstep 1n}

bench::setup
bench::ngspice [bench::fixed_vc_deck mc8 $vc high $timing]

# a sample whose oscillation stops still prints its amplitude, read at the set frequency
if {[catch {bench::fixed_vc_result mc8 $timing} point]} {
    puts stderr "mc8: $point"
    dict with timing {}
    set wave [measure::read_wave [file join $bench::dir mc8.txt]]
    set part [bench::slice $wave [expr {$stop - $window}] $stop]
    set amplitudes {}
    foreach output {v(outi) v(outq)} {
        foreach period [measure::envelope [measure::column $part time] [measure::column $part $output] $frequency] {
            lappend amplitudes [lindex $period 1]
        }
    }
    set point [dict create amp_min [tcl::mathfunc::min {*}$amplitudes] amp_max [tcl::mathfunc::max {*}$amplitudes] \
        ready [bench::logic_rise $wave v(ready) $enable]]
} else {
    bench::figure freq_mhz [expr {[dict get $point frequency] / 1e6}]
    set frequency [dict get $point frequency]
}

bench::figure amp_min_mv [expr {[dict get $point amp_min] * 1e3}]
bench::figure amp_max_mv [expr {[dict get $point amp_max] * 1e3}]
if {[dict get $point ready] eq ""} {
    puts stderr "mc8: READY did not rise"
} else {
    bench::figure ready_us [expr {[dict get $point ready] * 1e6}]
}
foreach {key label} {q_excursion q_excursion_mv amp_after_kick amp_after_kick_mv} {
    if {[dict exists $point $key]} {
        bench::figure $label [expr {[dict get $point $key] * 1e3}]
    }
}

# settling from enable as run8 reads it, against the last eight periods before its vref step
dict with timing {}
set wave [bench::slice [measure::read_wave [file join $bench::dir mc8.txt]] $enable [expr {$enable + 5.2e-6}]]
set t [measure::column $wave time]
bench::try_figure settle_us {
    expr {max([measure::settling $t [measure::column $wave v(outi)] $frequency $enable],
        [measure::settling $t [measure::column $wave v(outq)] $frequency $enable]) * 1e6}
}

# r2b's gate at the end of kick, held at the filter's preset, against its mean over the last microsecond
bench::try_figure release_offset_mv {
    set kick_end [bench::fall_time $wave v(xdut.kick) 1.5 $enable]
    if {$kick_end eq ""} {
        error "kick never ended"
    }
    set gate [measure::column $wave v(xdut.vg)]
    set released [measure::value_at $t $gate $kick_end]
    expr {($released - [measure::mean $t $gate {*}[measure::span $t $gate [expr {$enable + 4.2e-6}] [expr {$enable + 5.2e-6}]]]) * 1e3}
}
