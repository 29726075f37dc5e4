source [file join $::root tcl vcsearch.tcl]

# triode-like tuning curve, 8 MHz at vc = 0.8 + 1.6 ** (1 / 1.3)
proc tuning {scale vc} {
    incr ::calls
    expr {$scale * ($vc - 0.8) ** 1.3}
}

proc noisy_tuning {vc} {
    expr {[tuning 5e6 $vc] * (1.0 + 1e-3 * (rand() - 0.5))}
}

proc steep_tuning {vc} {
    incr ::calls
    expr {1e6 * exp(2.0 * $vc)}
}

check find_known_vc {
    set ::calls 0
    set vc [vcsearch::find 8e6 1.0 3.0 {tuning 5e6}]
    assert_true [expr {$::calls <= 8}] "$::calls evaluations"
    assert_near $vc [expr {0.8 + 1.6 ** (1 / 1.3)}] 0.003 "vc"
    assert_rel [tuning 5e6 $vc] 8e6 0.002
}

check find_steep_curve {
    set ::calls 0
    set vc [vcsearch::find [expr {1e6 * exp(0.74)}] 0.0 2.0 steep_tuning]
    assert_true [expr {$::calls <= 12}] "$::calls evaluations"
    assert_near $vc 0.37 0.001 "vc"
}

check find_with_noise {
    expr {srand(11)}
    set vc [vcsearch::find 8e6 1.0 3.0 noisy_tuning -tol 0.002]
    assert_rel [tuning 5e6 $vc] 8e6 0.003
}

check find_tight_tolerance {
    set vc [vcsearch::find 8e6 1.0 3.0 {tuning 5e6} -tol 1e-6 -max_steps 30]
    assert_rel [tuning 5e6 $vc] 8e6 1e-6
}

check find_at_the_ends {
    assert_near [vcsearch::find [tuning 5e6 3.0] 1.0 3.0 {tuning 5e6}] 3.0 0 "high end"
    assert_near [vcsearch::find [tuning 5e6 1.0] 1.0 3.0 {tuning 5e6}] 1.0 0 "low end"
}

check find_target_outside {
    assert_error {vcsearch::find 20e6 1.0 3.0 {tuning 5e6}} "*outside*"
    assert_error {vcsearch::find 0.2e6 1.0 3.0 {tuning 5e6}} "*outside*"
    assert_error {vcsearch::find 8e6 3.0 1.0 {tuning 5e6}} "*outside*"
}

check find_steps_run_out {
    set ::calls 0
    assert_error {vcsearch::find 8e6 1.0 3.0 {tuning 5e6} -tol 1e-9 -max_steps 4} "*within 4 steps*"
    assert_true [expr {$::calls == 4}] "$::calls evaluations"
    assert_error {vcsearch::find 8e6 1.0 3.0 {tuning 5e6} -tol} "*missing value*"
}

check steps_log {
    set vc [vcsearch::find 8e6 1.0 3.0 {tuning 5e6}]
    set log [vcsearch::steps]
    assert_true [expr {[llength $log] >= 3}] "[llength $log] steps"
    assert_near [lindex $log 0 0] 1.0 0 "first vc"
    assert_near [lindex $log 1 0] 3.0 0 "second vc"
    assert_near [lindex $log end 0] $vc 0 "last vc"
    assert_near [lindex $log 1 1] [tuning 5e6 3.0] 0 "second frequency"

    vcsearch::find 8e6 1.5 2.5 {tuning 5e6}
    assert_near [lindex [vcsearch::steps] 0 0] 1.5 0 "first vc of the next search"
}
