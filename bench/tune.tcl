source [file join [file dirname [info script]] .. tcl bench.tcl]

set vc_low 1.85
set vc_high 3.0
set high {enable 0.2e-6 stop 4.2e-6 window 1.5e-6 step 2n}
set low {enable 0.2e-6 stop 12.2e-6 window 5e-6 step 4n}

bench::setup
set amplitudes {}
foreach {figure range vc timing} [list \
        f_high_min_mhz high $vc_low $high \
        f_high_max_mhz high $vc_high $high \
        f_low_min_mhz low $vc_low $low \
        f_low_max_mhz low $vc_high $low] {
    if {[catch {bench::fixed_vc $figure $vc $range $timing} point]} {
        if {[string match ngspice* $point]} {
            error $point
        }
        puts stderr "no $figure: $point"
        continue
    }
    lassign $point frequency smallest largest ready
    bench::figure $figure [expr {$frequency / 1e6}]
    bench::figure [string map {_mhz _amp_min_mv} $figure] [expr {$smallest * 1e3}]
    bench::figure [string map {_mhz _amp_max_mv} $figure] [expr {$largest * 1e3}]
    lappend amplitudes $smallest $largest
    if {$ready ne ""} {
        bench::figure [string map {_mhz _ready_us} $figure] [expr {$ready * 1e6}]
    } else {
        puts stderr "$figure: READY did not rise"
    }
}
if {[llength $amplitudes] < 8} {
    puts stderr "amplitude extremes left out: a tuning point gave no oscillation"
    exit 0
}
bench::figure amp_min_mv [expr {[tcl::mathfunc::min {*}$amplitudes] * 1e3}]
bench::figure amp_max_mv [expr {[tcl::mathfunc::max {*}$amplitudes] * 1e3}]
