proc seq_scratch_dir {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base qosc_seq_[pid]_[clock clicks]]
    file mkdir $dir
    return $dir
}

# compile and run the bench once; the checks below read its output
set ::seq_log ""
set ::seq_dir [seq_scratch_dir]

check seq_bench_runs {
    set vvp [file join $::seq_dir seq_reset_tb.vvp]
    exec iverilog -g2012 -o $vvp [file join $::root rtl qosc_seq.sv] [file join $::root tests seq_reset_tb.sv] 2>@1
    set ::seq_log [exec vvp -n $vvp 2>@1]
}

check seq_bench_errors {
    set lines [split [string trim $::seq_log] \n]
    assert_true [regexp {^seq_reset_tb: (\d+) errors$} [lindex $lines end] -> errors] "no error count line at the end of the bench output"
    set failures [lsearch -all -inline -glob $lines FAIL*]
    assert_true [expr {$errors == 0}] "$errors errors: [join $failures {; }]"
}

check seq_reset_unknowns {
    assert_true [regexp -line {^seq_reset_tb: (\d+) unknown outputs after reset$} $::seq_log -> unknowns] "no unknown output count in the bench output"
    assert_true [expr {$unknowns == 0}] "$unknowns unknown outputs after reset"
}

check seq_clock_gate_only_latch {
    set log [exec yosys -q -p "read_slang [file join $::root rtl qosc_seq.sv]; synth -top qosc_seq; tee -o [file join $::seq_dir stat.txt] stat" 2>@1]
    set file [open [file join $::seq_dir stat.txt]]
    set stat [read $file]
    close $file
    set latches 0
    foreach {line count} [regexp -all -inline -line {^\s*(\d+)\s+\$_DLATCH\w*$} $stat] {
        incr latches $count
    }
    assert_true [regexp {\$_DFF} $stat] "no flip-flop in the synthesis statistics"
    assert_true [expr {$latches == 1}] "$latches latches after synthesis, only the clock gate expected"
}

file delete -force $::seq_dir
