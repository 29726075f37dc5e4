source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::setup

# late: en 20 us after the supplies are up; second: en again 1.5 us after a 4 us burst
bench::run_from_enable run8 "run8: enable at the 8 MHz setting, high range" 8e6 high \
    {enable 0.2e-6 step 5.4e-6 stop 7.4e-6 window 1e-6 tstep 1n
        bursts {late {20.1e-6} 26.6e-6 second {0.2e-6 4.2e-6 5.7e-6} 12.2e-6}} \
    {enable 0.2e-6 stop 3.2e-6 window 1e-6 tstep 1n}
