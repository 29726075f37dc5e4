source [file join [file dirname [info script]] harness.tcl]

foreach file [lsort [glob -nocomplain -directory [file join $::root tests] test_*.tcl]] {
    if {[catch {source $file} message]} {
        incr ::failed
        puts "FAIL [file tail $file]: $message"
    }
}

if {$::passed + $::failed == 0} {
    puts "no test ran"
    exit 1
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
