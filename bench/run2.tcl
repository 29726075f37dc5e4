source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::setup

# late: en 20 us after the supplies are up
bench::run_from_enable run2 "run2: enable at the 2 MHz setting, low range" 2e6 low \
    {enable 0.2e-6 step 12.2e-6 stop 15.7e-6 window 3e-6 tstep 2n bursts {late {20.1e-6} 34.6e-6}} \
    {enable 0.2e-6 stop 9.2e-6 window 3e-6 tstep 2n}
