source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::setup
bench::run_from_enable run8 "run8: enable at the 8 MHz setting, high range" 8e6 high \
    {enable 0.2e-6 step 6.2e-6 stop 8.7e-6 window 1e-6}
