source [file join $::root tcl rules.tcl]

# cases drawn at test time
set rules_folder [file join [file dirname [file tempfile rules_stub]] rules_cases_[pid]]
file delete $rules_stub
file mkdir $rules_folder
if {[catch {exec $::env(PYTHON_EXE) [file join $::root tests cases rules_cases.py] $rules_folder 2>@1} message]} {
    incr ::failed
    puts "FAIL rules_cases: $message"
}

proc rules_case {name} {
    rules::measure [file join $::rules_folder $name.gds]
}

# lu.b

check rules_lub_pass {
    assert_near [dict get [rules_case lub_pass] lub_violations] 0 0 "lu.b count"
}

check rules_lub_fail {
    set counts [rules_case lub_fail]
    assert_near [dict get $counts lub_violations] 5 0 "lu.b count"
    assert_near [dict get $counts wide_space_violations] 0 0 "wide-metal count"
}

# wide-metal spacing

check rules_wide_pass {
    assert_near [dict get [rules_case wide_pass] wide_space_violations] 0 0 "wide-metal count"
}

check rules_wide_fail {
    set counts [rules_case wide_fail]
    assert_near [dict get $counts wide_space_violations] 6 0 "wide-metal count"
    assert_near [dict get $counts lub_violations] 0 0 "lu.b count"
}

# unreadable layouts

check rules_missing_gds {
    assert_error {rules_case absent} "*not found*"
}

check rules_garbled_gds {
    set path [file join $rules_folder garbled.gds]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string repeat "\x00\x06\x00\x02garbled" 40]
    close $channel
    assert_error {rules_case garbled} "*cannot read*"
}

check rules_empty_gds {
    close [open [file join $rules_folder empty.gds] w]
    assert_error {rules_case empty} "*cannot read*"
}

file delete -force $rules_folder
