source [file join $::root tcl measure.tcl]

set pi [expr {acos(-1)}]

# lambda sampled on an uneven grid from 0 to stop, as {times values}
proc signal {stop step lambda} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {($i + 0.25 * sin($i)) * $step}]
        lappend times $t
        lappend values [apply $lambda $t]
    }
    return [list $times $values]
}

proc write_temp {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {text} {
    set path [write_temp $text]
    try {
        measure::read_wave $path
    } finally {
        file delete $path
    }
}

set header "time v(outi) v(outq)\n"

# waveform file

check read_wave_columns {
    set wave [read_text "$header 0 0.8 0.3\n 1e-9 0.81 0.29\n 2e-9 0.82 0.28\n"]
    assert_true [expr {[dict keys $wave] eq {time v(outi) v(outq)}}] "names [dict keys $wave]"
    assert_true [expr {[measure::column $wave outq] eq {0.3 0.29 0.28}}] "outq column"
    assert_true [expr {[measure::column $wave v(outi)] eq {0.8 0.81 0.82}}] "v(outi) column"
    assert_true [expr {[measure::column $wave time] eq {0 1e-9 2e-9}}] "time column"
}

check read_wave_missing_file {
    assert_error {measure::read_wave /nonexistent/wave.txt} "*not found*"
}

check read_wave_empty_file {
    assert_error {read_text ""} "*empty*"
    assert_error {read_text "\n  \n"} "*empty*"
}

check read_wave_no_header {
    assert_error {read_text "0 0.8\n1e-9 0.9\n"} "*header*"
    assert_error {read_text "v(outi) time\n0 0.8\n1e-9 0.9\n"} "*header*"
    assert_error {read_text "time v(outi) v(outi)\n0 0.8 0.8\n1e-9 0.9 0.9\n"} "*header*"
}

check read_wave_ragged_row {
    assert_error {read_text "$header 0 0.8 0.3\n 1e-9 0.81\n"} "*line 3*fields*"
}

check read_wave_non_numeric {
    assert_error {read_text "$header 0 0.8 0.3\n 1e-9 0.81 nan\n"} "*non-numeric*"
    assert_error {read_text "$header 0 0.8 0.3\n 1e-9 0,81 0.3\n"} "*non-numeric*"
}

check read_wave_short_record {
    assert_error {read_text "$header 0 0.8 0.3\n"} "*fewer than 2 rows*"
    assert_error {read_text $header} "*fewer than 2 rows*"
}

check read_wave_time_order {
    assert_error {read_text "$header 0 0.8 0.3\n 1e-9 0.81 0.3\n 1e-9 0.82 0.3\n"} "*time*"
    assert_error {read_text "$header 0 0.8 0.3\n 2e-9 0.81 0.3\n 1e-9 0.82 0.3\n"} "*time*"
}

check column_absent {
    set wave [read_text "$header 0 0.8 0.3\n 1e-9 0.81 0.29\n"]
    assert_error {measure::column $wave outx} "*outx*"
    assert_error {measure::column $wave i(vdd)} "*not in waveform*"
}

check rc_sine_file {
    set folder [file join $::root build tests]
    file mkdir $folder
    file copy -force [file join $::root tests cases rc_sine.sp] $folder
    exec sh -c "cd '$folder' && ngspice -b rc_sine.sp > rc_sine.log 2>&1"
    set wave [measure::read_wave [file join $folder rc_sine.txt]]
    set t [measure::column $wave time]
    set vin [measure::column $wave in]
    set vout [measure::column $wave v(out)]

    # 1 MHz through 1 kOhm and 100 pF
    set wrc [expr {2 * $pi * 1e6 * 1e3 * 100e-12}]
    assert_rel [measure::frequency $t $vout -from 2e-6] 1e6 1e-4
    assert_near [measure::amplitude $t $vin -from 2e-6] 0.5 0.001 "input amplitude"
    assert_near [measure::amplitude $t $vout -from 2e-6] [expr {0.5 / sqrt(1 + $wrc ** 2)}] 0.001 "output amplitude"
    assert_near [measure::iq_phase $t $vin $vout 1e6 -from 2e-6] [expr {atan($wrc) * 180 / $pi}] 0.1 "lag"
}

# crossings and frequency

check rising_crossings_edge {
    lassign [signal 3.2e-6 1e-9 {t {expr {0.8 + 0.5 * sin(2 * $::pi * 1e6 * $t)}}}] t v
    set crossings [measure::rising_crossings $t $v -level 0.8]
    assert_true [expr {[llength $crossings] == 3}] "crossings $crossings"
    foreach crossing $crossings want {1e-6 2e-6 3e-6} {
        assert_near $crossing $want 1e-11 "crossing"
    }
}

check frequency_sine {
    lassign [signal 3e-6 1e-9 {t {expr {0.8 + 0.5 * sin(2 * $::pi * 8e6 * $t + 0.3)}}}] t v
    assert_rel [measure::frequency $t $v] 8e6 1e-5
    assert_rel [measure::frequency $t $v -from 1e-6 -to 2e-6] 8e6 1e-5
}

# 3 periods at 1 MHz then 2 MHz, phase continuous: the rising crossings
# give 5 periods in 3.5 us, the falling ones 6 in 4.25 us
check frequency_rising_edges_only {
    set lambda {t {
        if {$t < 3e-6} {
            expr {sin(2 * $::pi * 1e6 * $t)}
        } else {
            expr {sin(2 * $::pi * (3 + 2e6 * ($t - 3e-6)))}
        }
    }}
    lassign [signal 6e-6 1e-9 $lambda] t v
    assert_rel [measure::frequency $t $v -from 0.2e-6 -to 4.9e-6 -level 0] [expr {5 / 3.5e-6}] 1e-3
}

check frequency_too_few_crossings {
    lassign [signal 2.5e-6 1e-9 {t {expr {cos(2 * $::pi * 1e6 * $t)}}}] t v
    assert_error {measure::frequency $t $v} "*rising crossings*"
    assert_error {measure::frequency $t $v -level 0 -form 0} "*unknown option*"
}

# amplitude

check amplitude_half_peak_to_peak {
    lassign [signal 2e-6 1e-9 {t {expr {0.8 + 0.5 * sin(2 * $::pi * 8e6 * $t)}}}] t v
    assert_near [measure::amplitude $t $v] 0.5 0.001 "amplitude"
}

# larger swings before the first and after the last rising crossing stay out
check amplitude_whole_periods {
    set lambda {t {
        set size [expr {$t < 0.7e-6 || $t > 3.8e-6 ? 0.9 : 0.5}]
        expr {$size * cos(2 * $::pi * 1e6 * $t)}
    }}
    lassign [signal 4.6e-6 1e-9 $lambda] t v
    assert_near [measure::amplitude $t $v] 0.5 0.001 "amplitude"
}

check amplitude_no_whole_period {
    lassign [signal 1.5e-6 1e-9 {t {expr {sin(2 * $::pi * 1e6 * $t)}}}] t v
    assert_error {measure::amplitude $t $v -from 0.6e-6} "*no whole period*"
}

# spectrum

check fourier_known_lines {
    set lambda {t {
        set x [expr {2 * $::pi * 2e6 * $t}]
        expr {0.3 + cos($x + 0.4) + 0.2 * cos(2 * $x - 1.0)}
    }}
    lassign [signal 3.3e-6 1e-9 $lambda] t v
    set spectrum [measure::fourier $t $v 2e6 3 -from 0.1e-6 -to 3.2e-6]
    assert_true [expr {[llength $spectrum] == 4}] "[llength $spectrum] lines"
    foreach line $spectrum want {{0.3 0} {1.0 0.4} {0.2 -1.0} {0 0}} {
        assert_near [lindex $line 0] [lindex $want 0] 0.002 "magnitude"
    }
    foreach line [lrange $spectrum 0 2] want {{0.3 0} {1.0 0.4} {0.2 -1.0}} {
        assert_near [lindex $line 1] [lindex $want 1] 0.005 "phase"
    }
}

# the window is 6 periods ending at -to, so it starts after the offset ends
check fourier_window {
    set lambda {t {
        expr {($t < 0.98e-6 ? 0.7 : 0.0) + sin(2 * $::pi * 2e6 * $t)}
    }}
    lassign [signal 4.1e-6 1e-9 $lambda] t v
    set dc [lindex [measure::fourier $t $v 2e6 1 -from 0.9e-6 -to 4e-6] 0 0]
    assert_near $dc 0 0.001 "dc"
    assert_error {measure::fourier $t $v 2e6 1 -from 3.8e-6} "*no whole period*"
}

check thd_five_percent {
    set lambda {t {
        set x [expr {2 * $::pi * 8e6 * $t}]
        expr {0.8 + 0.5 * sin($x) + 0.015 * sin(2 * $x + 0.5) + 0.02 * sin(3 * $x - 1.2)}
    }}
    lassign [signal 2e-6 0.5e-9 $lambda] t v
    assert_near [measure::thd $t $v 8e6 -from 0.5e-6] 5.0 0.02 "thd"
}

# 1% of tenth harmonic counts only when harmonics 2 to 10 are summed
check thd_harmonic_range {
    set lambda {t {
        set x [expr {2 * $::pi * 2e6 * $t}]
        expr {cos($x) + 0.03 * cos(2 * $x) + 0.04 * cos(3 * $x) + 0.01 * cos(10 * $x)}
    }}
    lassign [signal 3e-6 0.25e-9 $lambda] t v
    assert_near [measure::thd $t $v 2e6] [expr {sqrt(26.0)}] 0.02 "thd to h10"
    assert_near [measure::thd $t $v 2e6 -harmonics 8] 5.0 0.02 "thd to h9"
}

# second and third harmonics apart, each against its own known share
check harmonic_orders {
    set lambda {t {
        set x [expr {2 * $::pi * 8e6 * $t}]
        expr {0.8 + 0.5 * sin($x) + 0.015 * sin(2 * $x + 0.5) + 0.02 * sin(3 * $x - 1.2)}
    }}
    lassign [signal 2e-6 0.5e-9 $lambda] t v
    assert_near [measure::harmonic $t $v 8e6 2 -from 0.5e-6] 3.0 0.02 "hd2"
    assert_near [measure::harmonic $t $v 8e6 3 -from 0.5e-6] 4.0 0.02 "hd3"
    assert_near [measure::harmonic $t $v 8e6 4 -from 0.5e-6] 0.0 0.02 "hd4"
}

# a fundamental of half the amplitude doubles the share
check harmonic_scale {
    set lambda {t {
        set x [expr {2 * $::pi * 2e6 * $t}]
        expr {0.25 * cos($x) + 0.015 * cos(2 * $x)}
    }}
    lassign [signal 3e-6 0.25e-9 $lambda] t v
    assert_near [measure::harmonic $t $v 2e6 2] 6.0 0.02 "hd2"
}

check harmonic_bad_input {
    lassign [signal 1e-6 1e-9 {t {expr {sin(2 * $::pi * 8e6 * $t)}}}] t v
    assert_error {measure::harmonic $t $v 8e6 1} "*order*"
    assert_error {measure::harmonic $t $v 8e6 two} "*order*"
    assert_error {measure::harmonic $t [lrange $v 1 end] 8e6 2} "*differ*"
    lassign [signal 1e-6 1e-9 {t {expr {0.8}}}] t v
    assert_error {measure::harmonic $t $v 8e6 2} "*fundamental*"
}

# quadrature

proc quadrature {lag} {
    lassign [signal 2e-6 0.5e-9 {t {expr {0.8 + 0.5 * sin(2 * $::pi * 8e6 * $t)}}}] times in_phase
    set quadrature {}
    foreach t $times {
        lappend quadrature [expr {0.8 + 0.45 * sin(2 * $::pi * 8e6 * $t - $lag * $::pi / 180)}]
    }
    list $times $in_phase $quadrature
}

check iq_phase_sign {
    lassign [quadrature 90] t vi vq
    assert_near [measure::iq_phase $t $vi $vq 8e6 -from 0.5e-6] 90 0.05 "q lagging"
    lassign [quadrature -90] t vi vq
    assert_near [measure::iq_phase $t $vi $vq 8e6 -from 0.5e-6] -90 0.05 "q leading"
    lassign [quadrature 180] t vi vq
    assert_near [expr {abs([measure::iq_phase $t $vi $vq 8e6 -from 0.5e-6])}] 180 0.05 "q inverted"
}

check iq_phase_error_sign {
    lassign [quadrature 92] t vi vq
    assert_near [measure::iq_phase_error $t $vi $vq 8e6 -from 0.5e-6] 2 0.05 "92 degree lag"
    lassign [quadrature 88] t vi vq
    assert_near [measure::iq_phase_error $t $vi $vq 8e6 -from 0.5e-6] -2 0.05 "88 degree lag"
}

# envelope and settling

check envelope_ramp {
    lassign [signal 2.6e-6 1e-9 {t {expr {(0.1 + 0.2e6 * $t) * sin(2 * $::pi * 2e6 * $t)}}}] t v
    set periods [measure::envelope $t $v 2e6 -from 0.5e-6]
    assert_true [expr {[llength $periods] == 4}] "[llength $periods] periods"
    foreach period $periods middle {0.75e-6 1.25e-6 1.75e-6 2.25e-6} {
        assert_near [lindex $period 0] $middle 1e-12 "middle"
        assert_near [lindex $period 1] [expr {0.1 + 0.2e6 * $middle}] 0.002 "envelope"
    }
}

# silent until enable at 0.5 us, then growth at 0.3 us per neper from 5 mV up
# to 0.5 V, which passes 0.45 V at 0.3 us * ln(90) = 1.350 us after enable
proc growing {t} {
    if {$t < 0.5e-6} {
        return 0.8
    }
    set size [expr {min(0.005 * exp(($t - 0.5e-6) / 0.3e-6), 0.5)}]
    expr {0.8 + $size * sin(2 * $::pi * 8e6 * $t)}
}

# overshoot to 0.7 V decaying as 0.2 V * exp(-t / 0.4 us), which falls below
# 0.05 V at 0.4 us * ln(4) = 0.555 us after enable
proc overshooting {t} {
    if {$t < 0.5e-6} {
        return 0.8
    }
    set size [expr {0.5 + 0.2 * exp(-($t - 0.5e-6) / 0.4e-6)}]
    expr {0.8 + $size * sin(2 * $::pi * 8e6 * $t)}
}

check settling_growth {
    lassign [signal 4e-6 1e-9 {t {growing $t}}] t v
    assert_near [measure::settling $t $v 8e6 0.5e-6] 1.350e-6 0.07e-6 "settling"
}

check settling_overshoot {
    lassign [signal 4e-6 1e-9 {t {overshooting $t}}] t v
    assert_near [measure::settling $t $v 8e6 0.5e-6] 0.555e-6 0.07e-6 "settling"
    assert_near [measure::settling $t $v 8e6 0.5e-6 -band 0.5] 0 1e-15 "never outside"
}

check settling_bad_records {
    lassign [signal 1.6e-6 1e-9 {t {growing $t}}] t v
    assert_error {measure::settling $t $v 8e6 0.5e-6} "*periods after enable*"
    lassign [signal 4e-6 1e-9 {t {expr {0.8 + 0.25e6 * $t * sin(2 * $::pi * 8e6 * $t)}}}] t v
    assert_error {measure::settling $t $v 8e6 0.5e-6} "*outside the band*"
}

# means, excursion and growth after kick

check period_means_drift {
    lassign [signal 2.1e-6 1e-9 {t {expr {0.8 + 0.05e6 * $t + 0.5 * sin(2 * $::pi * 8e6 * $t)}}}] t v
    set means [measure::period_means $t $v 8e6 -from 0.5e-6 -to 2e-6]
    assert_true [expr {[llength $means] == 12}] "[llength $means] periods"
    foreach point $means {
        lassign $point middle mean
        assert_near $mean [expr {0.8 + 0.05e6 * $middle}] 0.0005 "mean at $middle"
    }
}

check mean_excursion_sign_and_order {
    # q dips 60 mV under vcm in one period and rises 40 mV over it in another
    set bump {t {expr {0.8 - 0.06 * ($t > 0.75e-6 && $t < 0.875e-6) + 0.04 * ($t > 1.25e-6 && $t < 1.375e-6) + 0.5 * sin(2 * $::pi * 8e6 * $t)}}}
    lassign [signal 2e-6 1e-9 $bump] t q
    lassign [signal 2e-6 1e-9 {t {expr {0.8}}}] t2 vcm
    assert_near [measure::mean_excursion $t $q $vcm 8e6 -from 0.25e-6] -0.06 0.002 "excursion"
    set mirror {t {expr {0.8 + 0.06 * ($t > 0.75e-6 && $t < 0.875e-6) - 0.04 * ($t > 1.25e-6 && $t < 1.375e-6) + 0.5 * sin(2 * $::pi * 8e6 * $t)}}}
    lassign [signal 2e-6 1e-9 $mirror] t q
    assert_near [measure::mean_excursion $t $q $vcm 8e6 -from 0.25e-6] 0.06 0.002 "mirrored excursion"
    assert_error {measure::mean_excursion $t $q $vcm 8e6 -from 1.95e-6} "*no whole period*"
}

check growth_rate_known {
    # 2 per us up, then 1.5 per us down
    lassign [signal 2e-6 1e-9 {t {expr {0.8 + 0.1 * exp(2e6 * $t) * sin(2 * $::pi * 8e6 * $t)}}}] t v
    assert_rel [measure::growth_rate [measure::envelope $t $v 8e6 -from 0.2e-6] 6] 2e6 0.03
    lassign [signal 2e-6 1e-9 {t {expr {0.8 + 0.6 * exp(-1.5e6 * $t) * sin(2 * $::pi * 8e6 * $t)}}}] t v
    assert_rel [measure::growth_rate [measure::envelope $t $v 8e6 -from 0.2e-6] 6] -1.5e6 0.03
    assert_error {measure::growth_rate {{1e-7 0.1} {2e-7 0.2}} 3} "*need 3*"
    assert_error {measure::growth_rate {{1e-7 0.1} {2e-7 0.0}} 2} "*no logarithm*"
}

# loop phase

proc sweep {poles} {
    set frequencies {}
    set phases {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {1e5 * 10 ** ($i / 20.0)}]
        lappend frequencies $f
        lappend phases [measure::wrap_degrees [expr {-$poles * atan($f / 1e6) * 180 / $::pi}]]
    }
    return [list $frequencies $phases]
}

check phase_crossing_wrapped {
    lassign [sweep 3] frequencies phases
    assert_true [expr {[tcl::mathfunc::max {*}$phases] > 90}] "sweep does not wrap"
    assert_rel [measure::phase_crossing $frequencies $phases 180] [expr {1e6 * sqrt(3)}] 0.01
    assert_rel [measure::phase_crossing $frequencies $phases -180] [expr {1e6 * sqrt(3)}] 0.01
    assert_rel [measure::phase_crossing $frequencies $phases -90] [expr {1e6 * tan($pi / 6)}] 0.01
}

check phase_crossing_bad_sweeps {
    lassign [sweep 1] frequencies phases
    assert_error {measure::phase_crossing $frequencies $phases 180} "*0 times*"
    lassign [sweep 7] frequencies phases
    assert_error {measure::phase_crossing $frequencies $phases 180} "*2 times*"
    assert_error {measure::phase_crossing [lrange $frequencies 1 end] $phases 180} "*frequencies but*"
    assert_error {measure::phase_crossing [lreverse $frequencies] $phases 180} "*increasing*"
}

# worst of several

check worst_both_orders {
    assert_near [measure::worst_dev {0.45 0.52} 0.5] 0.45 0 "low first"
    assert_near [measure::worst_dev {0.52 0.45} 0.5] 0.45 0 "low last"
    assert_near [measure::worst_dev {0.47 0.56} 0.5] 0.56 0 "high last"
    assert_near [measure::worst_dev {0.56 0.47} 0.5] 0.56 0 "high first"
    assert_near [measure::worst_abs {2.0 -3.1}] -3.1 0 "negative last"
    assert_near [measure::worst_abs {-3.1 2.0}] -3.1 0 "negative first"
    assert_near [measure::worst_abs {1.5 -0.5}] 1.5 0 "positive first"
    assert_near [measure::worst_abs {-0.5 1.5}] 1.5 0 "positive last"
    assert_error {measure::worst_abs {}} "*no values*"
}

# opened-loop noise

check loaded_q_of_a_resonator {
    # a parallel resonator's phase, atan(2 q (f0 - f) / f0), around 8 MHz with q = 5
    set frequencies {}
    set phases {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {7.6e6 + $i * 4e3}]
        lappend frequencies $f
        lappend phases [expr {atan(2 * 5.0 * (8e6 - $f) / 8e6) * 180 / $pi}]
    }
    lassign [measure::loaded_q $frequencies $phases] crossing q
    assert_rel $crossing 8e6 1e-4
    assert_rel $q 5.0 0.01
}

check loaded_q_needs_a_crossing {
    assert_error {measure::loaded_q {1e6 2e6 3e6} {10 20 30}} "*crosses 0 degrees 0 times*"
}

check leeson_known_answer {
    # 100 nV/rtHz on 0.5 V peak is -133.98 dB; f0 / (2 q fm) = 10 adds 20.04 dB
    assert_near [measure::leeson 1e-7 0.5 8e6 0.4 1e6] [expr {-133.9794 + 10 * log10(101)}] 1e-3
    # a higher q lowers it, a larger offset lowers it
    assert_true [expr {[measure::leeson 1e-7 0.5 8e6 4.0 1e6] < [measure::leeson 1e-7 0.5 8e6 0.4 1e6]}] "q"
    assert_true [expr {[measure::leeson 1e-7 0.5 8e6 0.4 2e6] < [measure::leeson 1e-7 0.5 8e6 0.4 1e6]}] "offset"
}

check leeson_rejects_bad_input {
    assert_error {measure::leeson nan 0.5 8e6 0.4 1e6} "density*"
    assert_error {measure::leeson 1e-7 0 8e6 0.4 1e6} "amplitude*"
    assert_error {measure::leeson 1e-7 0.5 8e6 -1 1e6} "loaded q*"
}
