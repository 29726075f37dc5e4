source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] vcsearch.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dir
    variable runs 0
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
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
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

# a deck with the corner, the cells and the levels above them

proc bench::deck {name title body} {
    variable dir
    variable root
    set text "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    foreach level {allpass integrator seq_cosim qosc} {
        set channel [open [file join $root ip $level.spice] r]
        append text [string map [list {$ROOT/build/rtl/qosc_seq.vvp} ./qosc_seq.vvp] [read $channel]]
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

proc bench::ngspice {file} {
    variable dir
    variable runs
    incr runs
    set log [file rootname $file].log
    set here [pwd]
    cd $dir
    set failed [catch {exec -ignorestderr ngspice -b $file > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on [file tail $file]: $message (log [file tail $log])"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{*Error:*} {*error:*} {*simulation(s) aborted*} {*Timestep too small*} {*doAnalyses*} {*mismatched XSPICE*} {*redefinition of .subckt*}} {
        if {[string match $pattern $text]} {
            error "ngspice reported a failure in [file tail $log]: [lindex [lsearch -inline -glob [split $text \n] $pattern] 0]"
        }
    }
    return $text
}

# open-loop phase of allpass and integrator, for the vc search

proc bench::loop_frequency {range vc} {
    variable dir
    if {$range eq "high"} {
        lassign {1e6 4e7 0 vdd} start stop rng rngb
    } else {
        lassign {2.5e5 1e7 vdd 0} start stop rng rngb
    }
    set body "
xap q i z1 vc vcm ib1 vdda 0 rng rngb 0 vdda 0 allpass
rz1 z1 vcm 1g
xin i2 q2 vc vg vcm ib2 vdda 0 rng 0 vdda vcm vdda 0 integrator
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
vvg vg 0 [expr {0.92 * $vc}]
vrng rng 0 {$rng}
vrngb rngb 0 {$rngb}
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

proc bench::whole {name title vc range stop extra {step 1n}} {
    variable dir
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
.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outi) v(outq) v(ready) v(timeout) v(en) v(xdut.kick) v(xdut.ena) i(vdda) i(vddd)
tran $step $stop uic
wrdata $name.txt v(outi) v(outq) v(ready) v(timeout) v(en) v(xdut.kick) i(vdda) i(vddd)
.endc"
    set file [deck $name $title $body]
    file delete [file join $dir $name.txt]
    ngspice $file
    return [measure::read_wave [file join $dir $name.txt]]
}

# first time a vector rises through a level after a given time

proc bench::rise_time {wave name level {after 0}} {
    set time [measure::column $wave time]
    set values [measure::column $wave $name]
    set previous [lindex $values 0]
    for {set k 1} {$k < [llength $time]} {incr k} {
        set value [lindex $values $k]
        if {[lindex $time $k] > $after && $previous < $level && $value >= $level} {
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

# enable, settle, then a 5% step of vref

proc bench::run_from_enable {name title target range timing} {
    dict with timing {}
    set vc [find_vc $target $range]
    figure vc_v $vc

    set extra "ven ens 0 pwl(0 0 $enable 0 [expr {$enable + 1e-9}] {vddd})
vvref vrefs 0 pwl(0 0.5 $step 0.5 [expr {$step + 1e-9}] 0.525)"
    set wave [whole $name $title $vc $range $stop $extra]
    set ready [logic_rise $wave v(ready) $enable]
    if {$ready eq "" || $ready >= $step - $enable} {
        puts stderr "READY did not rise within [expr {($step - $enable) * 1e6}] us of enable"
    } else {
        figure ready_us [expr {$ready * 1e6}]
    }
    figure timeout_seen [expr {[logic_rise $wave v(timeout) $enable] ne ""}]

    set before [slice $wave $enable $step]
    set t [measure::column $before time]
    set outi [measure::column $before v(outi)]
    set outq [measure::column $before v(outq)]
    set from [expr {$step - $window}]
    set frequency [measure::frequency $t $outq -from $from -to $step]
    figure freq_mhz [expr {$frequency / 1e6}]

    try_figure settle_us {
        expr {max([measure::settling $t $outi $frequency $enable], [measure::settling $t $outq $frequency $enable]) * 1e6}
    }
    try_figure amp_i_mv {expr {[measure::amplitude $t $outi -from $from -to $step] * 1e3}}
    try_figure amp_q_mv {expr {[measure::amplitude $t $outq -from $from -to $step] * 1e3}}
    try_figure thd_pct {
        expr {max([measure::thd $t $outi $frequency -from $from -to $step], [measure::thd $t $outq $frequency -from $from -to $step])}
    }
    try_figure iq_phase_error_deg {
        expr {abs([measure::iq_phase_error $t $outi $outq $frequency -from $from -to $step])}
    }
    try_figure q_mean_mv {
        set kick_end [rise_time [dict create time $t v(x) [lmap v [measure::column $before v(xdut.kick)] {expr {-$v}}]] v(x) -1.5 $enable]
        set period [expr {1.0 / $frequency}]
        expr {[lindex [measure::fourier $t $outq $frequency 0 -from [expr {$kick_end + 0.5e-6 - $period}] -to [expr {$kick_end + 0.5e-6}]] 0 0] * 1e3}
    }
    try_figure agc_overshoot_pct {overshoot $wave $frequency $step $stop $window}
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

# free-running oscillation at a fixed vc, for the tuning range

proc bench::fixed_vc {name vc range timing} {
    dict with timing {}
    set extra "ven ens 0 pwl(0 0 $enable 0 [expr {$enable + 1e-9}] {vddd})\nvvref vrefs 0 0.5"
    set wave [whole $name "$name: free-running at vc = $vc V, $range range" $vc $range $stop $extra $step]
    set part [slice $wave [expr {$stop - $window}] $stop]
    set t [measure::column $part time]
    set frequency [measure::frequency $t [measure::column $part v(outq)]]
    set amplitudes {}
    foreach output {v(outi) v(outq)} {
        foreach point [measure::envelope $t [measure::column $part $output] $frequency] {
            lappend amplitudes [lindex $point 1]
        }
    }
    set ready [logic_rise $wave v(ready) $enable]
    return [list $frequency [tcl::mathfunc::min {*}$amplitudes] [tcl::mathfunc::max {*}$amplitudes] $ready]
}
