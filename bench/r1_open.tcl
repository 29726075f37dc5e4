source [file join [file dirname [info script]] .. tcl bench.tcl]

set enable 0.2e-6
bench::setup
set extra "ven ens 0 pwl(0 0 $enable 0 [expr {$enable + 1e-9}] {vddd})\nvvref vrefs 0 0.5"
set wave [bench::whole r1_open "r1_open: enable with the allpass's R1 left open" 2.3 high 21.5e-6 $extra 2n]
set timeout [bench::logic_rise $wave v(timeout) $enable]
bench::figure ready_seen [expr {[bench::logic_rise $wave v(ready) $enable] ne ""}]
if {$timeout ne ""} {
    bench::figure timeout_us [expr {$timeout * 1e6}]
} else {
    puts stderr "TIMEOUT did not rise"
}
