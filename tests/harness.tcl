set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::passed 0
set ::failed 0

proc check {name body} {
    set code [catch {uplevel #0 $body} message]
    if {$code == 0 || $code == 2} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $message"
    }
}

proc assert_near {got want tol {what value}} {
    if {!(abs($got - $want) <= $tol)} {
        error "$what is $got, want $want within $tol"
    }
}

proc assert_rel {got want reltol} {
    if {!(abs($got - $want) <= $reltol * abs($want))} {
        error "got $got, want $want within [expr {$reltol * 100}]%"
    }
}

proc assert_true {result message} {
    if {!$result} {
        error $message
    }
}

proc assert_error {body {pattern *}} {
    set code [catch {uplevel 1 $body} message]
    if {$code != 1} {
        error "no error from: [string trim $body]"
    }
    if {![string match $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
}
