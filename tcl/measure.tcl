namespace eval measure {
    variable pi [expr {acos(-1)}]
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# waveform file

proc measure::read_wave {file} {
    variable number
    if {![file isfile $file]} {
        error "waveform file $file not found"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            if {[lindex $fields 0] ne "time" || [lsort -unique $fields] ne [lsort $fields]} {
                error "$file line $line_number: header must name distinct vectors after time"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$file line $line_number: [llength $fields] fields, header has [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$file line $line_number: non-numeric field \"$field\""
            }
        }
        set time [lindex $fields 0]
        if {[info exists previous] && $time <= $previous} {
            error "$file line $line_number: time does not increase"
        }
        set previous $time
        lappend rows $fields
    }

    if {[llength $names] == 0} {
        error "waveform file $file is empty"
    }
    if {[llength $rows] < 2} {
        error "waveform file $file holds fewer than 2 rows"
    }
    set wave [dict create]
    for {set i 0} {$i < [llength $names]} {incr i} {
        dict set wave [lindex $names $i] [lsearch -all -inline -index $i -subindices $rows *]
    }
    return $wave
}

proc measure::column {wave name} {
    set name [string tolower $name]
    set candidates [list $name "v($name)"]
    if {[regexp {^v\((.+)\)$} $name -> inner]} {
        lappend candidates $inner
    }
    foreach candidate $candidates {
        if {[dict exists $wave $candidate]} {
            return [dict get $wave $candidate]
        }
    }
    error "vector $name not in waveform (has [join [dict keys $wave] {, }])"
}

# shared helpers

proc measure::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "option without a value in \"$arguments\""
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "unknown option $key, expected -[join [dict keys $defaults] {, -}]"
        }
        dict set result $name $value
    }
    return $result
}

# first and last index of the samples with from <= t <= to
proc measure::span {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {$from eq ""} {
        set from [lindex $times 0]
    }
    if {$to eq ""} {
        set to [lindex $times end]
    }
    set first [lsearch -bisect -real $times $from]
    if {$first < 0 || [lindex $times $first] < $from} {
        incr first
    }
    set last [lsearch -bisect -real $times $to]
    if {$last - $first < 1} {
        error "window $from to $to holds fewer than 2 samples"
    }
    return [list $first $last]
}

proc measure::mean {times values first last} {
    set sum 0.0
    for {set i $first} {$i < $last} {incr i} {
        set sum [expr {$sum + ([lindex $values $i] + [lindex $values $i+1]) / 2.0
            * ([lindex $times $i+1] - [lindex $times $i])}]
    }
    expr {$sum / ([lindex $times $last] - [lindex $times $first])}
}

proc measure::value_at {times values t} {
    set i [lsearch -bisect -real $times $t]
    set i [expr {min(max($i, 0), [llength $times] - 2)}]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    set x [expr {($t - $t0) / ([lindex $times $i+1] - $t0)}]
    set x [expr {min(max($x, 0.0), 1.0)}]
    expr {$v0 + $x * ([lindex $values $i+1] - $v0)}
}

proc measure::wrap_degrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle <= -180.0} {
        return [expr {$angle + 360.0}]
    }
    if {$angle > 180.0} {
        return [expr {$angle - 360.0}]
    }
    return $angle
}

# crossings, frequency and amplitude

proc measure::rising_crossings {times values args} {
    set opt [options $args {from "" to "" level ""}]
    lassign [span $times $values [dict get $opt from] [dict get $opt to]] first last
    set level [dict get $opt level]
    if {$level eq ""} {
        set level [mean $times $values $first $last]
    }

    set crossings {}
    for {set i $first} {$i < $last} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $i]
            lappend crossings [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ([lindex $times $i+1] - $t0)}]
        }
    }
    return $crossings
}

proc measure::frequency {times values args} {
    set crossings [rising_crossings $times $values {*}$args]
    if {[llength $crossings] < 3} {
        error "[llength $crossings] rising crossings in the window, need 3"
    }
    expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}
}

proc measure::amplitude {times values args} {
    options $args {from "" to ""}
    set crossings [rising_crossings $times $values {*}$args]
    if {[llength $crossings] < 2} {
        error "no whole period in the window"
    }
    lassign [span $times $values [lindex $crossings 0] [lindex $crossings end]] first last
    set window [lrange $values $first $last]
    expr {([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]) / 2.0}
}

# a window clipped to the record and the whole periods of f0 in it, as {from to periods}
proc measure::whole_periods {times values f0 from to} {
    span $times $values $from $to
    if {$from eq "" || $from < [lindex $times 0]} {
        set from [lindex $times 0]
    }
    if {$to eq "" || $to > [lindex $times end]} {
        set to [lindex $times end]
    }

    # the tiny excess keeps a window of exactly n periods from rounding down to n - 1
    set periods [expr {int(($to - $from) * $f0 * (1.0 + 1e-9))}]
    if {$periods < 1} {
        error "no whole period of $f0 Hz from $from to $to"
    }
    list $from $to $periods
}

# spectrum

proc measure::fourier {times values f0 harmonics args} {
    variable pi
    set opt [options $args {from "" to ""}]
    lassign [whole_periods $times $values $f0 [dict get $opt from] [dict get $opt to]] from to periods
    set period [expr {1.0 / $f0}]
    set per_period [expr {max(64, 4 * ($harmonics + 1))}]
    set step [expr {$period / $per_period}]
    set start [expr {$to - $periods * $period}]
    set count [expr {$periods * $per_period}]

    set angles {}
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        lappend angles [expr {2.0 * $pi * $f0 * $t}]
        lappend samples [value_at $times $values $t]
    }

    set spectrum {}
    for {set h 0} {$h <= $harmonics} {incr h} {
        set real 0.0
        set imaginary 0.0
        foreach angle $angles sample $samples {
            set real [expr {$real + $sample * cos($h * $angle)}]
            set imaginary [expr {$imaginary - $sample * sin($h * $angle)}]
        }
        if {$h == 0} {
            set dc [expr {$real / $count}]
            lappend spectrum [list [expr {abs($dc)}] [expr {$dc < 0 ? $pi : 0.0}]]
        } else {
            lappend spectrum [list [expr {2.0 * hypot($real, $imaginary) / $count}] \
                [expr {atan2($imaginary, $real)}]]
        }
    }
    return $spectrum
}

proc measure::thd {times values f0 args} {
    set opt [options $args {from "" to "" harmonics 9}]
    set spectrum [fourier $times $values $f0 [expr {[dict get $opt harmonics] + 1}] \
        -from [dict get $opt from] -to [dict get $opt to]]
    set fundamental [lindex $spectrum 1 0]
    if {$fundamental <= 0.0} {
        error "no fundamental at $f0 Hz"
    }
    set sum 0.0
    foreach line [lrange $spectrum 2 end] {
        set sum [expr {$sum + [lindex $line 0] ** 2}]
    }
    expr {100.0 * sqrt($sum) / $fundamental}
}

# one harmonic in percent of the fundamental
proc measure::harmonic {times values f0 order args} {
    set opt [options $args {from "" to ""}]
    if {![string is integer -strict $order] || $order < 2} {
        error "harmonic order \"$order\" is not an integer of 2 or more"
    }
    set spectrum [fourier $times $values $f0 $order -from [dict get $opt from] -to [dict get $opt to]]
    set fundamental [lindex $spectrum 1 0]
    set largest [tcl::mathfunc::max {*}[lmap line $spectrum {lindex $line 0}]]
    if {$fundamental <= 1e-9 * $largest} {
        error "no fundamental at $f0 Hz"
    }
    expr {100.0 * [lindex $spectrum $order 0] / $fundamental}
}

# quadrature

proc measure::iq_phase {times in_phase quadrature f0 args} {
    variable pi
    options $args {from "" to ""}
    set phase_i [lindex [fourier $times $in_phase $f0 1 {*}$args] 1 1]
    set phase_q [lindex [fourier $times $quadrature $f0 1 {*}$args] 1 1]
    wrap_degrees [expr {($phase_i - $phase_q) * 180.0 / $pi}]
}

# wrapped into (-180, 180] so that a Q leading by 90 degrees reads 180
proc measure::iq_phase_error {times in_phase quadrature f0 args} {
    wrap_degrees [expr {[iq_phase $times $in_phase $quadrature $f0 {*}$args] - 90.0}]
}

# envelope and settling

proc measure::envelope {times values f0 args} {
    set opt [options $args {from ""}]
    set from [dict get $opt from]
    if {$from eq "" || $from < [lindex $times 0]} {
        set from [lindex $times 0]
    }
    set period [expr {1.0 / $f0}]
    set periods [expr {int(([lindex $times end] - $from) / $period * (1.0 + 1e-9))}]

    set result {}
    set index [expr {max([lsearch -bisect -real $times $from], 0)}]
    for {set k 0} {$k < $periods} {incr k} {
        set begin [expr {$from + $k * $period}]
        set end [expr {$begin + $period}]
        set bounds [list [value_at $times $values $begin] [value_at $times $values $end]]
        while {$index < [llength $times] && [lindex $times $index] < $end} {
            if {[lindex $times $index] > $begin} {
                lappend bounds [lindex $values $index]
            }
            incr index
        }
        set high [tcl::mathfunc::max {*}$bounds]
        set low [tcl::mathfunc::min {*}$bounds]
        lappend result [list [expr {$begin + $period / 2.0}] [expr {($high - $low) / 2.0}]]
    }
    return $result
}

proc measure::settling {times values f0 enable args} {
    set opt [options $args {band 0.1 final_periods 8}]
    set band [dict get $opt band]
    set count [dict get $opt final_periods]
    set periods [envelope $times $values $f0 -from $enable]
    if {[llength $periods] < $count + 2} {
        error "[llength $periods] periods after enable, need [expr {$count + 2}]"
    }

    set sum 0.0
    foreach line [lrange $periods end-[expr {$count - 1}] end] {
        set sum [expr {$sum + [lindex $line 1]}]
    }
    set final [expr {$sum / $count}]
    if {$final <= 0.0} {
        error "no oscillation at the end of the record"
    }

    set settled 0.0
    set outside 0
    foreach line $periods {
        lassign $line middle amplitude
        set outside [expr {abs($amplitude - $final) > $band * $final}]
        if {$outside} {
            set settled [expr {$middle + 0.5 / $f0 - $enable}]
        }
    }
    if {$outside} {
        error "envelope ends outside the band of [expr {$band * 100}]% about $final"
    }
    return $settled
}

# mean of each whole period from -from on, as {middle mean} pairs
proc measure::period_means {times values f0 args} {
    set opt [options $args {from "" to ""}]
    lassign [whole_periods $times $values $f0 [dict get $opt from] [dict get $opt to]] from to periods
    set period [expr {1.0 / $f0}]
    set result {}
    for {set k 0} {$k < $periods} {incr k} {
        set begin [expr {$from + $k * $period}]
        set sum 0.0
        for {set j 0} {$j < 64} {incr j} {
            set sum [expr {$sum + [value_at $times $values [expr {$begin + ($j + 0.5) * $period / 64}]]}]
        }
        lappend result [list [expr {$begin + $period / 2.0}] [expr {$sum / 64}]]
    }
    return $result
}

# worst per-period distance of a signal's mean from a reference's mean, signed
proc measure::mean_excursion {times values reference f0 args} {
    set deviations {}
    foreach signal [period_means $times $values $f0 {*}$args] center [period_means $times $reference $f0 {*}$args] {
        lappend deviations [expr {[lindex $signal 1] - [lindex $center 1]}]
    }
    worst_abs $deviations
}

# growth rate of an envelope, in 1/s: least-squares slope of ln(amplitude) over its first count periods
proc measure::growth_rate {periods count} {
    if {$count < 2 || [llength $periods] < $count} {
        error "[llength $periods] periods, need $count for a growth rate"
    }
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    foreach point [lrange $periods 0 $count-1] {
        lassign $point t amplitude
        if {!($amplitude > 0)} {
            error "amplitude $amplitude at $t has no logarithm"
        }
        set y [expr {log($amplitude)}]
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $t * $t}]
        set sum_ty [expr {$sum_ty + $t * $y}]
    }
    expr {($count * $sum_ty - $sum_t * $sum_y) / ($count * $sum_tt - $sum_t * $sum_t)}
}

# loop phase

proc measure::phase_crossing {frequencies phases {target 0}} {
    if {[llength $frequencies] != [llength $phases]} {
        error "[llength $frequencies] frequencies but [llength $phases] phases"
    }
    if {[llength $frequencies] < 2} {
        error "fewer than 2 points in the sweep"
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {$f0 <= 0 || $f1 <= $f0} {
            error "frequencies must be positive and increasing"
        }
    }

    set unwrapped [list [lindex $phases 0]]
    foreach p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] {
        lappend unwrapped [expr {[lindex $unwrapped end] + [wrap_degrees [expr {$p1 - $p0}]]}]
    }

    set found {}
    set lowest [expr {int(floor(([tcl::mathfunc::min {*}$unwrapped] - $target) / 360.0))}]
    set highest [expr {int(ceil(([tcl::mathfunc::max {*}$unwrapped] - $target) / 360.0))}]
    for {set k $lowest} {$k <= $highest} {incr k} {
        set level [expr {$target + 360.0 * $k}]
        for {set i 0} {$i < [llength $unwrapped] - 1} {incr i} {
            set d0 [expr {[lindex $unwrapped $i] - $level}]
            set d1 [expr {[lindex $unwrapped $i+1] - $level}]
            if {($d0 < 0) != ($d1 < 0)} {
                set x0 [expr {log([lindex $frequencies $i])}]
                set x1 [expr {log([lindex $frequencies $i+1])}]
                lappend found [expr {exp($x0 - $d0 / ($d1 - $d0) * ($x1 - $x0))}]
            }
        }
    }
    if {[llength $found] != 1} {
        error "phase crosses $target degrees [llength $found] times, need exactly 1"
    }
    return [lindex $found 0]
}

# worst of several

proc measure::worst_dev {values center} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $center) > abs($worst - $center)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::worst_abs {values} {
    worst_dev $values 0.0
}

# oscillator noise from an opened loop

# loaded q from the loop's phase slope at its zero crossing, q = (f0 / 2) |dphi/df|
proc measure::loaded_q {frequencies phases} {
    variable pi
    set crossing [phase_crossing $frequencies $phases 0]
    set k [lsearch -bisect -real $frequencies $crossing]
    if {$k < 0 || $k >= [llength $frequencies] - 1} {
        error "phase crossing at $crossing Hz lies outside the sweep"
    }
    set slope [expr {[wrap_degrees [expr {[lindex $phases $k+1] - [lindex $phases $k]}]] * $pi / 180.0
        / ([lindex $frequencies $k+1] - [lindex $frequencies $k])}]
    if {$slope == 0.0} {
        error "the loop's phase is flat at its crossing"
    }
    list $crossing [expr {$crossing / 2.0 * abs($slope)}]
}

# leeson estimate in dBc/Hz: half of the loop-shaped noise density is phase noise, over a carrier
# power of amplitude^2 / 2
proc measure::leeson {density amplitude f0 q_loaded offset} {
    foreach {name value} [list density $density amplitude $amplitude f0 $f0 "loaded q" $q_loaded offset $offset] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name \"$value\" must be a positive number"
        }
    }
    set shaping [expr {1.0 + ($f0 / (2.0 * $q_loaded * $offset)) ** 2}]
    expr {10.0 * log10($density ** 2 / $amplitude ** 2 * $shaping)}
}
