source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::setup
bench::run_from_enable run8 "run8: enable at the 8 MHz setting, high range" 8e6 high \
    {enable 0.2e-6 step 5.4e-6 stop 7.4e-6 window 1e-6 tstep 1n} \
    {enable 0.2e-6 stop 3.2e-6 window 1e-6 tstep 1n}
