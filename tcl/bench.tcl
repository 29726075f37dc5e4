source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] vcsearch.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dir
    variable runs 0
    variable tran_seconds ""

    # pins, core nodes, the amplitude loop's r2b gate and filter node, logic and supplies
    variable saved {v(outi) v(outq) v(xdut.i) v(xdut.q) v(xdut.vcm) v(xdut.vg) v(xdut.xagc.vf)
        v(ready) v(timeout) v(en) v(xdut.kick) i(vdda) i(vddd)}
}

# run folder and simulator set-up

proc bench::setup {} {
    variable dir
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "environment variable $name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    file mkdir $dir
    set osdi [glob -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]
    set channel [open [file join $dir .spiceinit] w]

    # full precision in wrdata, since steps near a clock edge can be closer than its default nine digits
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=15"
    foreach file [lsort $osdi] {
        puts $channel "osdi $file"
    }
    close $channel

    # ngspice lower-cases the co-simulation path, so the compiled sequencer is copied in and named relatively
    variable root
    set vvp [file join $root build rtl qosc_seq.vvp]
    if {![file isfile $vvp]} {
        error "$vvp not built: run make build"
    }
    file copy -force $vvp [file join $dir qosc_seq.vvp]
}

# vc at each corner's 8 MHz setting, as run8's search finds it on the nominal circuit

proc bench::vc_8mhz {name} {
    set settings {tt 2.352 ss_cold 2.477 ff_hot 2.380}
    if {![dict exists $settings $::env(SIGNOFF_CORNER)]} {
        error "$name: no 8 MHz setting for corner $::env(SIGNOFF_CORNER)"
    }
    return [dict get $settings $::env(SIGNOFF_CORNER)]
}

# a deck with the corner, the cells and the levels above them, the sequencer co-simulated from
# a compiled file in the run folder, its rtl unless named

proc bench::deck {name title body {sequencer qosc_seq.vvp}} {
    variable dir
    variable root
    set text "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    foreach level {integrator seq_cosim qosc} {
        set channel [open [file join $root ip $level.spice] r]
        append text [string map [list {$ROOT/build/rtl/qosc_seq.vvp} ./$sequencer] [read $channel]]
        close $channel
    }
    append text $body
    append text "\n.end\n"
    set file [file join $dir $name.sp]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# one or more decks, each in its own single-threaded ngspice process, all at once

proc bench::ngspice {args} {
    set texts {}
    set failures {}
    foreach {status text} [bench::ngspice_each {*}$args] {
        if {$status eq "ok"} {
            lappend texts $text
        } else {
            lappend failures $text
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    return $texts
}

# as bench::ngspice, but each deck gives "ok" and its log, or "failed" and why, so that
# the other decks' results stay usable when one run stops

proc bench::ngspice_each {args} {
    variable dir
    variable runs
    set here [pwd]
    cd $dir
    set channels {}
    foreach file $args {
        incr runs
        lappend channels [open "|ngspice -b [list $file] > [list [file rootname $file].log] 2>@1" w]
    }
    set results {}
    foreach channel $channels file $args {
        set log [file rootname $file].log
        if {[catch {close $channel} message]} {
            lappend results failed "ngspice failed on [file tail $file]: $message (log [file tail $log])"
            continue
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set reported ""
        foreach pattern {{*Error:*} {*error:*} {*simulation(s) aborted*} {*Timestep too small*} {*doAnalyses*} {*mismatched XSPICE*} {*redefinition of .subckt*}} {
            if {[string match $pattern $text]} {
                set reported "ngspice reported a failure in [file tail $log]: [lindex [lsearch -inline -glob [split $text \n] $pattern] 0]"
                break
            }
        }
        if {$reported ne ""} {
            lappend results failed $reported
        } else {
            lappend results ok $text
        }
    }
    cd $here
    return $results
}

# allpass and integrator opened at the integrator's input, driven at q and at the integrator

proc bench::open_loop {range vc} {
    if {$range eq "high"} {
        lassign {0 vdd} rng rngb
    } else {
        lassign {vdd 0} rng rngb
    }
    return "
xap q i z1 vc vcm ib1 vdda 0 rng rngb 0 vdda 0 allpass
rz1 z1 vcm 1g
xin i2 q2 vc vg vcm ib2 vdda 0 rng 0 vdda 0 vcm vdda 0 integrator
ei i2 iac q2 vcm -1
vac iac vcm dc 0 ac 1
cq2 q2 0 1p
ci i 0 0.3p
vq q 0 dc 0.8 ac 1
vdda vdda 0 {vdd}
vcm vcm 0 0.8
ib1 vdda ib1 10u
ib2 vdda ib2 10u
vvc vc 0 $vc
vvg vg 0 $vc
vrng rng 0 {$rng}
vrngb rngb 0 {$rngb}"
}

# open-loop phase of allpass and integrator, for the vc search

proc bench::loop_frequency {range vc} {
    variable dir
    if {$range eq "high"} {
        lassign {1e6 4e7} start stop
    } else {
        lassign {2.5e5 1e7} start stop
    }
    set body "[open_loop $range $vc]
.control
set num_threads=1
ac dec 200 $start $stop
let loop = v(i)/v(q)*v(q2)/v(i2)
let ph = 180/pi*cph(loop)
wrdata loop.txt ph
.endc"
    set file [deck loop_$range "open loop at vc = $vc" $body]
    file delete [file join $dir loop.txt]
    ngspice $file
    set channel [open [file join $dir loop.txt] r]
    set frequencies {}
    set phases {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2} {
            lappend frequencies [lindex $line 0]
            lappend phases [lindex $line 1]
        }
    }
    close $channel
    return [measure::phase_crossing $frequencies $phases 0]
}

proc bench::find_vc {target range} {
    return [vcsearch::find $target 1.9 3.0 [list bench::loop_frequency $range] -tol 0.005]
}

# whole circuit from enable

proc bench::whole_deck {name title vc range stop extra {step 1n}} {
    variable dir
    variable saved
    set level [expr {$range eq "high" ? "{vddd}" : "0"}]
    set body "
xdut vdda 0 vddd vc vref en rstn range clk outi outq ready timeout qosc
vdda vdda 0 pwl(0 0 0.1u {vdd})
vddd vddd 0 pwl(0 0 0.1u {vddd})
vvc vcs 0 $vc
rvc vcs vc 10k
rvref vrefs vref 2k
ren ens en 200
vrst rsts 0 {vddd}
rrst rsts rstn 200
vrange ranges 0 $level
rrange ranges range 200
vclk clks 0 pulse(0 {vddd} 0 1n 1n 19n 40n)
rclk clks clk 200
cli outi 0 2p
clq outq 0 2p
$extra
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $saved]
tran $step $stop uic
rusage trantime
wrdata $name.txt [join $saved]
.endc"
    set file [deck $name $title $body]
    file delete [file join $dir $name.txt]
    return $file
}

proc bench::whole {name title vc range stop extra {step 1n}} {
    variable dir
    variable tran_seconds
    set log [lindex [ngspice [whole_deck $name $title $vc $range $stop $extra $step]] 0]
    set tran_seconds ""
    regexp {Transient analysis time = ([0-9.eE+-]+)} $log -> tran_seconds
    return [measure::read_wave [file join $dir $name.txt]]
}

# first time a vector rises (or falls) through a level after a given time

proc bench::rise_time {wave name level {after 0} {sense 1}} {
    set time [measure::column $wave time]
    set values [measure::column $wave $name]
    set previous [lindex $values 0]
    for {set k 1} {$k < [llength $time]} {incr k} {
        set value [lindex $values $k]
        if {[lindex $time $k] > $after && $sense * ($previous - $level) < 0 && $sense * ($value - $level) >= 0} {
            set t0 [lindex $time [expr {$k - 1}]]
            set t1 [lindex $time $k]
            return [expr {$t0 + ($level - $previous) * ($t1 - $t0) / ($value - $previous)}]
        }
        set previous $value
    }
    return ""
}

# a logic output's rise through half of VDDD, in seconds after enable, or "" if it never rose

proc bench::logic_rise {wave name enable} {
    set vddd [lindex [measure::column $wave v(en)] end]
    set time [rise_time $wave $name [expr {$vddd / 2}] $enable]
    if {$time eq ""} {
        return ""
    }
    return [expr {$time - $enable}]
}

proc bench::fall_time {wave name level {after 0}} {
    rise_time $wave $name $level $after -1
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# a figure whose measurement fails is left out, so that its row fails, and the others still print

proc bench::try_figure {name script} {
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "no $name: $value"
        return
    }
    figure $name $value
}

proc bench::slice {wave from to} {
    set time [measure::column $wave time]
    set first [lsearch -sorted -real -bisect $time $from]
    set last [lsearch -sorted -real -bisect $time $to]
    set part [dict create]
    dict for {name values} $wave {
        dict set part $name [lrange $values [expr {max($first, 0)}] $last]
    }
    return $part
}

# vc for a target frequency: the open-loop ac phase gives the first guess and its slope, then
# short runs from enable correct it on the oscillation itself, which the servo, the kick and the
# large-signal conductance of the mos resistors all move

proc bench::tune_vc {name target range timing {tries 3} {tolerance 0.004}} {
    set vc [find_vc $target $range]
    set step 0.05
    set slope [expr {([loop_frequency $range [expr {$vc + $step}]] - $target) / $step}]
    if {$slope <= 0} {
        error "open-loop frequency does not rise with vc near $vc V"
    }
    set points {}
    for {set k 1} {$k <= $tries} {incr k} {
        if {[catch {fixed_vc ${name}_search$k $vc $range $timing} point]} {
            if {[string match ngspice* $point]} {
                error $point
            }
            puts stderr "search run $k at vc = $vc V gave no frequency: $point"
            return $vc
        }
        set frequency [dict get $point frequency]
        puts stderr [format "search run %d: vc = %.4f V, %.4f MHz" $k $vc [expr {$frequency / 1e6}]]
        if {abs($frequency - $target) <= $tolerance * $target} {
            return $vc
        }
        if {[llength $points] > 0} {
            lassign [lindex $points end] vc_last f_last
            if {$vc != $vc_last && ($frequency - $f_last) / ($vc - $vc_last) > 0} {
                set slope [expr {($frequency - $f_last) / ($vc - $vc_last)}]
            }
        }
        lappend points [list $vc $frequency]
        set vc [expr {min(3.0, max(1.0, $vc + ($target - $frequency) / $slope))}]
    }
    return $vc
}

# radius of the core's i and q about vcm at one time

proc bench::radius {wave when} {
    set t [measure::column $wave time]
    set vcm [measure::value_at $t [measure::column $wave v(xdut.vcm)] $when]
    set i [expr {[measure::value_at $t [measure::column $wave v(xdut.i)] $when] - $vcm}]
    set q [expr {[measure::value_at $t [measure::column $wave v(xdut.q)] $when] - $vcm}]
    expr {hypot($i, $q)}
}

# en rising at enable, and vref stepping up by 5% at step (held at 0.5 V with no step)

proc bench::stimulus {enable {step ""}} {
    if {$step eq ""} {
        set level 0.5
    } else {
        set level "pwl(0 0.5 $step 0.5 [expr {$step + 1e-9}] 0.525)"
    }
    return "ven ens 0 pwl(0 0 $enable 0 [expr {$enable + 1e-9}] {vddd})\nvvref vrefs 0 $level"
}

# en rising and falling at each edge in turn, starting low, with vref at 0.5 V

proc bench::enable_wave {edges} {
    set points "0 0"
    set high 0
    foreach edge $edges {
        if {$high} {
            lassign {"{vddd}" 0} from to
        } else {
            lassign {0 "{vddd}"} from to
        }
        append points " $edge $from [expr {$edge + 1e-9}] $to"
        set high [expr {!$high}]
    }
    return "ven ens 0 pwl($points)\nvvref vrefs 0 0.5"
}

# ready and settling from the last enable of a deck of bursts, measured as the main run's
# start is

proc bench::burst_figures {name label enable stop window} {
    variable dir
    set wave [slice [measure::read_wave [file join $dir $name.txt]] $enable $stop]
    set t [measure::column $wave time]
    set ready [logic_rise $wave v(ready) $enable]
    if {$ready eq ""} {
        puts stderr "$name: READY did not rise after the enable at [expr {$enable * 1e6}] us"
    } else {
        figure ready_${label}_us [expr {$ready * 1e6}]
    }
    set outi [measure::column $wave v(outi)]
    set outq [measure::column $wave v(outq)]
    try_figure settle_${label}_us {
        set frequency [measure::frequency $t $outq -from [expr {$stop - $window}] -to $stop]
        expr {max([measure::settling $t $outi $frequency $enable], [measure::settling $t $outq $frequency $enable]) * 1e6}
    }
}

# enable, settle, then a 5% step of vref; the decks of bursts named in the timing run beside the
# main one at the same vc, each an enable list and a stop time

proc bench::run_from_enable {name title target range timing search} {
    variable dir
    set bursts {}
    dict with timing {}
    set vc [tune_vc $name $target $range $search]
    figure vc_v $vc

    set decks [list [whole_deck $name $title $vc $range $stop [stimulus $enable $step] $tstep]]
    foreach {label edges burst_stop} $bursts {
        lappend decks [whole_deck ${name}_$label "$name: enable at [join $edges {, }] s, vc = $vc V" \
            $vc $range $burst_stop [enable_wave $edges] $tstep]
    }
    set log [lindex [ngspice {*}$decks] 0]
    if {![regexp {Transient analysis time = ([0-9.eE+-]+)} $log -> tran_seconds]} {
        puts stderr "ngspice gave no transient analysis time for $name"
    } else {
        figure tran_s $tran_seconds
    }
    set wave [measure::read_wave [file join $dir $name.txt]]
    set ready [logic_rise $wave v(ready) $enable]
    if {$ready eq "" || $ready >= $step - $enable} {
        puts stderr "READY did not rise within [expr {($step - $enable) * 1e6}] us of enable"
    } else {
        figure ready_us [expr {$ready * 1e6}]
    }
    figure timeout_seen [expr {[logic_rise $wave v(timeout) $enable] ne ""}]

    set before [slice $wave $enable $step]
    set t [measure::column $before time]
    set from [expr {$step - $window}]
    set pins [list [measure::column $before v(outi)] [measure::column $before v(outq)]]
    set core [list [measure::column $before v(xdut.i)] [measure::column $before v(xdut.q)]]
    lassign $pins outi outq
    set frequency [measure::frequency $t $outq -from $from -to $step]
    figure freq_mhz [expr {$frequency / 1e6}]
    set range_of_window [list -from $from -to $step]

    try_figure settle_us {
        expr {max([measure::settling $t $outi $frequency $enable], [measure::settling $t $outq $frequency $enable]) * 1e6}
    }
    try_figure amp_i_mv {expr {[measure::amplitude $t $outi {*}$range_of_window] * 1e3}}
    try_figure amp_q_mv {expr {[measure::amplitude $t $outq {*}$range_of_window] * 1e3}}
    foreach {suffix nodes} [list "" $pins _core $core] {
        try_figure thd${suffix}_pct {
            tcl::mathfunc::max {*}[lmap values $nodes {measure::thd $t $values $frequency {*}$range_of_window}]
        }
        foreach order {2 3} {
            try_figure hd${order}${suffix}_pct {
                tcl::mathfunc::max {*}[lmap values $nodes {measure::harmonic $t $values $frequency $order {*}$range_of_window}]
            }
        }
    }
    try_figure iq_phase_error_deg {
        expr {abs([measure::iq_phase_error $t $outi $outq $frequency {*}$range_of_window])}
    }

    # the kick's release and what the amplitude does after it
    set kick_end [fall_time $wave v(xdut.kick) 1.5 $enable]
    if {$kick_end eq ""} {
        puts stderr "kick never ended"
    } else {
        set period [expr {1.0 / $frequency}]
        figure kick_end_us [expr {($kick_end - $enable) * 1e6}]
        try_figure radius_kick_mv {expr {[radius $wave [expr {$kick_end + 10e-9}]] * 1e3}}
        try_figure amp_min_after_kick_mv {
            set smallest {}
            foreach values $pins {
                foreach point [measure::envelope $t $values $frequency -from $kick_end] {
                    lappend smallest [lindex $point 1]
                }
            }
            expr {[tcl::mathfunc::min {*}$smallest] * 1e3}
        }
        try_figure q_mean_mv {
            expr {[lindex [measure::fourier $t $outq $frequency 0 -from [expr {$kick_end + 0.5e-6 - $period}] -to [expr {$kick_end + 0.5e-6}]] 0 0] * 1e3}
        }
        set q [measure::column $before v(xdut.q)]
        set vcm [measure::column $before v(xdut.vcm)]
        try_figure q_mean_first_mv {
            expr {[measure::mean_excursion $t $q $vcm $frequency -from $kick_end -to [expr {$kick_end + $period}]] * 1e3}
        }
        try_figure env_rate_per_us {
            measure::worst_abs [lmap values $pins {
                expr {[measure::growth_rate [measure::envelope $t $values $frequency -from $kick_end] 3] * 1e-6}
            }]
        }
        try_figure amp_max_after_kick_mv {
            expr {[amplitude_after $t $core $frequency $kick_end] * 1e3}
        }
    }
    try_figure q_excursion_mv {
        expr {abs([measure::mean_excursion $t [measure::column $before v(xdut.q)] \
            [measure::column $before v(xdut.vcm)] $frequency {*}$range_of_window]) * 1e3}
    }

    # r2b's gate at balance and its ripple
    set gate [measure::column $before v(xdut.vg)]
    lassign [measure::span $t $gate $from $step] first last
    figure r2b_gate_v [measure::mean $t $gate $first $last]
    set window_gate [lrange $gate $first $last]
    figure r2b_ripple_mv [expr {([tcl::mathfunc::max {*}$window_gate] - [tcl::mathfunc::min {*}$window_gate]) * 1e3}]

    try_figure agc_overshoot_pct {overshoot $wave $frequency $step $stop $window}

    foreach {label edges burst_stop} $bursts {
        burst_figures ${name}_$label $label [lindex $edges end] $burst_stop $window
    }
}

# largest per-period amplitude of any of the signals from a time on
proc bench::amplitude_after {t outputs frequency from} {
    set largest {}
    foreach values $outputs {
        foreach point [measure::envelope $t $values $frequency -from $from] {
            lappend largest [lindex $point 1]
        }
    }
    if {[llength $largest] == 0} {
        error "no whole period after [expr {$from * 1e6}] us"
    }
    tcl::mathfunc::max {*}$largest
}

# amplitude response to the vref step: four-period means of the envelope of OUTQ, the level before
# the step and the final level each averaged over several periods

proc bench::overshoot {wave frequency step stop window} {
    set after [slice $wave [expr {$step - $window}] $stop]
    set envelope [measure::envelope [measure::column $after time] [measure::column $after v(outq)] $frequency]
    set start {}
    set smooth {}
    for {set k 3} {$k < [llength $envelope]} {incr k} {
        set when [lindex $envelope $k 0]
        set mean [expr {[tcl::mathop::+ {*}[lmap p [lrange $envelope $k-3 $k] {lindex $p 1}]] / 4.0}]
        if {$when < $step} {
            lappend start $mean
        } else {
            lappend smooth $mean
        }
    }
    if {[llength $start] == 0 || [llength $smooth] < 8} {
        error "too few periods around the vref step"
    }
    set start [expr {[tcl::mathop::+ {*}$start] / [llength $start]}]
    set peak [tcl::mathfunc::max {*}$smooth]
    set tail [lrange $smooth end-7 end]
    set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    if {$final - $start <= 0} {
        error "the amplitude did not rise after the vref step ($start V to $final V)"
    }
    return [expr {max(0.0, ($peak - $final) / ($final - $start) * 100)}]
}

# free-running oscillation at a fixed vc: frequency and per-period amplitude extremes of both
# outputs in the window before the vref step (or before the end, with no step), ready, and the
# amplitude's overshoot after the step

proc bench::fixed_vc_deck {name vc range timing} {
    set step ""
    dict with timing {}
    whole_deck $name "$name: free-running at vc = $vc V, $range range" $vc $range $stop [stimulus $enable $step] $tstep
}

proc bench::fixed_vc_result {name timing} {
    variable dir
    set step ""
    dict with timing {}
    set quiet [expr {$step eq "" ? $stop : $step}]
    set wave [measure::read_wave [file join $dir $name.txt]]
    set part [slice $wave [expr {$quiet - $window}] $quiet]
    set t [measure::column $part time]
    set frequency [measure::frequency $t [measure::column $part v(outq)]]
    set amplitudes {}
    foreach output {v(outi) v(outq)} {
        foreach point [measure::envelope $t [measure::column $part $output] $frequency] {
            lappend amplitudes [lindex $point 1]
        }
    }
    set result [dict create frequency $frequency amp_min [tcl::mathfunc::min {*}$amplitudes] \
        amp_max [tcl::mathfunc::max {*}$amplitudes] ready [logic_rise $wave v(ready) $enable]]
    set fundamentals [lmap output {v(outi) v(outq)} {
        lindex [measure::fourier $t [measure::column $part $output] $frequency 1] 1 0
    }]
    dict set result iq_balance [expr {[lindex $fundamentals 0] / [lindex $fundamentals 1]}]
    if {[catch {measure::mean_excursion $t [measure::column $part v(xdut.q)] [measure::column $part v(xdut.vcm)] $frequency} excursion]} {
        puts stderr "$name: no excursion of q's mean: $excursion"
    } else {
        dict set result q_excursion [expr {abs($excursion)}]
    }
    set kick_end [fall_time $wave v(xdut.kick) 1.5 $enable]
    if {$kick_end eq ""} {
        puts stderr "$name: kick never ended"
    } else {
        set after [slice $wave $kick_end $quiet]
        set outputs [list [measure::column $after v(xdut.i)] [measure::column $after v(xdut.q)]]
        if {[catch {amplitude_after [measure::column $after time] $outputs $frequency $kick_end} largest]} {
            puts stderr "$name: no amplitude after kick: $largest"
        } else {
            dict set result amp_after_kick $largest
        }
    }
    if {$step ne ""} {
        if {[catch {overshoot $wave $frequency $step $stop $window} value]} {
            puts stderr "$name: no overshoot: $value"
        } else {
            dict set result overshoot $value
        }
    }
    return $result
}

proc bench::fixed_vc {name vc range timing} {
    ngspice [fixed_vc_deck $name $vc $range $timing]
    fixed_vc_result $name $timing
}
