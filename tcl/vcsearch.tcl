namespace eval vcsearch {
    variable history {}
}

proc vcsearch::steps {} {
    variable history
    return $history
}

proc vcsearch::evaluate {command vc} {
    variable history
    set frequency [{*}$command $vc]
    lappend history [list $vc $frequency]
    return $frequency
}

proc vcsearch::find {target low high command args} {
    variable history
    set history {}
    set tol 0.002
    set max_steps 12
    foreach {key value} $args {
        if {$key ni {-tol -max_steps} || $value eq ""} {
            error "unknown option or missing value: $key $value"
        }
        set [string range $key 1 end] $value
    }

    set f_low [evaluate $command $low]
    set f_high [evaluate $command $high]
    foreach vc [list $low $high] frequency [list $f_low $f_high] {
        if {abs($frequency - $target) <= $tol * $target} {
            return $vc
        }
    }
    if {$target < $f_low || $target > $f_high} {
        error "target $target Hz outside $f_low Hz at vc $low to $f_high Hz at vc $high"
    }

    # illinois regula falsi: the end kept twice in a row has its weight halved
    set g_low [expr {$f_low - $target}]
    set g_high [expr {$f_high - $target}]
    set moved ""
    while {[llength $history] < $max_steps} {
        set vc [expr {($low * $g_high - $high * $g_low) / ($g_high - $g_low)}]
        if {!($vc > $low && $vc < $high)} {
            set vc [expr {($low + $high) / 2.0}]
        }

        set frequency [evaluate $command $vc]
        set offset [expr {$frequency - $target}]
        if {abs($offset) <= $tol * $target} {
            return $vc
        }
        if {$offset < 0} {
            set low $vc
            set g_low $offset
            if {$moved eq "low"} {
                set g_high [expr {$g_high / 2.0}]
            }
            set moved low
        } else {
            set high $vc
            set g_high $offset
            if {$moved eq "high"} {
                set g_low [expr {$g_low / 2.0}]
            }
            set moved high
        }
    }
    error "no vc for $target Hz within $max_steps steps, bracket $low to $high"
}
