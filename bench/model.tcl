source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl fit.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable amplitude 0.5
    variable points {2.0 2.4 2.8}
    variable gates {1.8 2.0 2.2 2.4 2.6 2.8 3.0}
}

# decks at most three at a time

proc model::run {decks} {
    set texts {}
    for {set k 0} {$k < [llength $decks]} {incr k 3} {
        lappend texts {*}[bench::ngspice {*}[lrange $decks $k [expr {$k + 2}]]]
    }
    return $texts
}

# the loop's mos resistors as drawn in the allpass and integrator netlists

proc model::device {cell name} {
    variable root
    set channel [open [file join $root ip $cell.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    set line [lsearch -inline -glob $lines "$name *"]
    set fields [lrange [regexp -all -inline {\S+} [lindex [split $line \$] 0]] 5 end]
    if {[lindex $fields 0] ne "sg13_hv_nmos"} {
        error "no mos resistor $name in ip/$cell.spice"
    }
    return [join $fields]
}

# each resistor between y = vcm + v and x = vcm - v with its gate stepped, and the bias
# block's vcm
proc model::devices_deck {} {
    variable gates
    set lines {}
    foreach {cell name} {allpass xr1 integrator xr2a integrator xr2c integrator xr2b} {
        lappend lines "$name y$name g x 0 [device $cell $name]" "v$name y y$name 0"
    }
    set body "
[join $lines \n]
vy y 0 0.8
bx x 0 v = 1.6 - v(y)
vg g 0 2.0

xbias vdda 0 vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdda 0 bias
[join [lmap k {1 2 3 4 5 6 7 8} {format "xl%d ib%d ib%d 0 0 sg13_hv_nmos w=2u l=2u" $k $k $k}] \n]
vdda vdda 0 {vdd}

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2u 0
meas tran vcm_final avg v(vcm) from=1.5u to=2u
echo \"vcm_final = \$&vcm_final\"
destroy all
foreach gate [join $gates]
  alter vg dc = \$gate
  dc vy 0.25 1.35 0.01
  let v = v(y) - 0.8
  wrdata devices_\$gate v i(vxr1) i(vxr2a) i(vxr2c) i(vxr2b)
  destroy all
end
.endc"
    bench::deck model_devices "model_devices: mos resistors against their gate" $body
}

# ac of the loop: the allpass driven at q into the integrator with z2 held (the small-signal
# loop is the product of both runs), then z2 driven, for the node's admittance and the output
# buffer into a second allpass. Inductors hold the z1 nodes at dc and are open at the signal.
proc model::ac_deck {range} {
    variable points
    if {$range eq "high"} {
        lassign {0 vdda 1e6 40e6} rng rngb start stop
    } else {
        lassign {vdda 0 2.5e5 10e6} rng rngb start stop
    }
    set body "
xap q i z1 vc vcm ib1 vdda 0 $rng $rngb 0 vdda 0 allpass
xint i q2 vc vc vcm ib2 vdda 0 $rng 0 vdda 0 vcm vdda 0 integrator
vz2 xint.z2 0 dc 0.8 ac 0
xload q2 iload z1load vc vcm ib3 vdda 0 $rng $rngb 0 vdda 0 allpass
lz1 z1 vcm 1k
lz1load z1load vcm 1k

* pin buffers and wires as in the loop
xbufi i outi ib4 vdda 0 vdda 0 pinbuf
xbufq q2 outq ib5 vdda 0 vdda 0 pinbuf
xbufload iload outload ib6 vdda 0 vdda 0 pinbuf
cli outi 0 2p
clq outq 0 2p
clload outload 0 2p
ci i 0 50f
cq q2 0 50f
ciload iload 0 50f

vq q 0 dc 0.8 ac 1
vdda vdda 0 {vdd}
vcm vcm 0 0.8
vvc vc 0 2.4
[join [lmap k {1 2 3 4 5 6} {format "ib%d vdda ib%d 10u" $k $k}] \n]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vc [join $points]
  alter vvc dc = \$vc
  alter vq acmag = 1
  alter vz2 acmag = 0
  ac dec 100 $start $stop
  let forward = i(vz2) / v(q)
  let forward_mag = mag(forward)
  let forward_ph = 180 / pi * cph(forward)
  wrdata forward_${range}_\$vc forward_mag forward_ph
  destroy all
  alter vq acmag = 0
  alter vz2 acmag = 1
  ac dec 100 $start $stop
  let back = -v(q2) / i(vz2)
  let back_mag = mag(back)
  let back_ph = 180 / pi * cph(back)
  wrdata back_${range}_\$vc back_mag back_ph
  destroy all
end
.endc"
    bench::deck model_ac_$range "model_ac_$range: small-signal loop and the integrator's output side, $range range" $body
}

# the allpass driven at q with 0.5 V and loaded by the integrator, whose z2 is held by a source
# so that its output current can be read. Every block that hangs on vcm is present, with vcm from
# the bias block, because their signal currents into that node move the loop's phase by degrees.
# z1 keeps its dc through 10 MOhm, with its offset current taken from an operating point first.
proc model::loop_deck {name vc range frequency} {
    if {$range eq "high"} {
        lassign {0 vdda} rng rngb
        set periods 8
        set settle 0.5e-6
    } else {
        lassign {vdda 0} rng rngb
        set periods 6
        set settle 1.5e-6
    }
    set ramp [expr {4.0 / $frequency}]
    set stop [expr {$ramp + $settle + $periods / $frequency}]
    set body "
xap q i z1 vc vcm ib1 vdda 0 $rng $rngb 0 vdda 0 allpass
xint i q2 vc vc vcm ib2 vdda 0 $rng 0 vdda 0 vcm vdda 0 integrator
vz2 xint.z2 z2 0
ez2 z2 0 vcm 0 1

* blocks on i, q and vcm as in the loop
xbias vdda 0 vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdda 0 bias
xbufi i outi ib3 vdda 0 vdda 0 pinbuf
xrect i q vcm vref ib5 vdda 0 vsum vrep vhi vlo vdda 0 rectifier
xgood vsum vhi vlo q vcm ib7 vdda 0 vdda 0 agood qsign agood
xservo q vcm vcm z1 ib8 vdda srun sacq $rng vdda 0 servo
vsrun srun 0 pwl(0 0 0.3u 0 0.301u {vdd})
vsacq sacq 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xl4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u
xl6 ib6 ib6 0 0 sg13_hv_nmos w=2u l=2u
cli outi 0 2p
ci i 0 30f
cvcm vcm 0 50f
cvsum vsum 0 50f
cvrep vrep 0 50f

* dc hold of z1
rh1 z1 h1 10meg
vh1 h1 h1s 0
eh1 h1s 0 vcm 0 1
ih1 0 z1 0

* q fades in over four periods
bq qs 0 v = v(vcm) + 0.5 * (time < $ramp ? 0.5 - 0.5 * cos(pi * time / $ramp) : 1) * sin(2 * pi * $frequency * time)
rq qs q 100
vdda vdda 0 {vdd}
vvc vc 0 $vc
vvref vref 0 0.5

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter rh1 = 1k
op
let offset = -i(vh1)
alter ih1 dc = \$&offset
alter rh1 = 10meg
save v(q) v(i) i(vz2)
tran [expr {0.004 / $frequency}] $stop
wrdata $name.txt v(q) v(i) i(vz2)
.endc"
    set file [bench::deck $name "$name: allpass and integrator at vc = $vc V, $range range, [format %.4g [expr {$frequency / 1e6}]] MHz" $body]
    file delete [file join $bench::dir $name.txt]
    return $file
}

# the amplitude loop's pieces: the rectifier fed with quadrature sines of a fixed amplitude into
# the agc. Two kicks preset the filter at two vc, then the filter integrates the error, and vref
# steps by 5%.
proc model::amplitude_timing {range} {
    if {$range eq "high"} {
        return {frequency 8e6 kick1 0.3e-6 kick2 0.9e-6 from1 1.4e-6 to1 2.2e-6 step 2.3e-6 from2 2.5e-6 to2 3.5e-6}
    }
    return {frequency 2e6 kick1 0.3e-6 kick2 0.9e-6 from1 1.5e-6 to1 3.5e-6 step 3.6e-6 from2 4.0e-6 to2 6.0e-6}
}

proc model::pulses {rest active starts length edge} {
    set points [list 0 $rest]
    foreach start $starts {
        lappend points $start $rest [expr {$start + $edge}] $active [expr {$start + $length}] $active \
            [expr {$start + $length + $edge}] $rest
    }
    return "pwl([join $points])"
}

proc model::amplitude_deck {range amplitude} {
    variable points
    set timing [amplitude_timing $range]
    dict with timing {}
    if {$range eq "high"} {
        lassign {0 vdda} rng rngb
    } else {
        lassign {vdda 0} rng rngb
    }
    set vc_first [lindex $points 0]
    set vc_second [lindex $points end]
    # each kick long enough for the filter's preset to settle, about 0.3 us with the larger preset amplifier
    set length 400e-9
    set edge 1e-9
    set kick [pulses 0 {{vdd}} [list $kick1 $kick2] $length $edge]
    set kickb [pulses {{vdd}} 0 [list $kick1 $kick2] $length $edge]
    set vc_change [expr {($kick1 + $length + $kick2) / 2.0}]
    set stop [expr {$to2 + 1e-8}]
    set name model_amplitude_${range}_[expr {round($amplitude * 100)}]
    set body "
xrect i q vcm vref ib5 vdda 0 vsum vrep vhi vlo vdda 0 rectifier
xagc vsum vrep vlo vc vcm vref kick kickb $rng $rngb ib6 vdda 0 vdda 0 vg vpre servoen vcmb z1 kap g1
+ hold holdb acq rngap rngbap agc
cz1 z1 0 0.2p
cg1 g1 0 20f
cvg vg 0 30f
cvpre vpre 0 0.5p
cvsum vsum 0 50f
cvrep vrep 0 50f

vi is 0 sin(0.8 $amplitude $frequency 0 0 90)
ri is i 100
vq qs 0 sin(0.8 $amplitude $frequency 0 0 0)
rq qs q 100
vvref vrefs 0 pwl(0 0.5 $step 0.5 [expr {$step + $edge}] 0.525)
rvref vrefs vref 2k
vkick kick 0 $kick
vkickb kickb 0 $kickb
vvc vc 0 pwl(0 $vc_first $vc_change $vc_first [expr {$vc_change + $edge}] $vc_second)
vvcm vcm 0 0.8
vdda vdda 0 pwl(0 0 0.1u {vdd})
ib5 vdda ib5 10u
ib6 vdda ib6 10u

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vg) v(xagc.vf) v(vpre) v(vsum) v(vrep) v(vhi) v(vlo)
tran 1n $stop uic
wrdata $name.txt v(vg) v(xagc.vf) v(vpre) v(vsum) v(vrep) v(vhi) v(vlo)
.endc"
    set file [bench::deck $name "$name: rectifier and agc at [expr {$amplitude * 1e3}] mV, $range range" $body]
    file delete [file join $bench::dir $name.txt]
    return $file
}

# fits

proc model::fit_devices {vcm} {
    variable gates
    variable amplitude
    set params [dict create]
    foreach name {r1 r2a r2c r2b} {
        set used {}
        set smalls {}
        set larges {}
        foreach gate $gates {
            set table [fit::read_table [file join $bench::dir devices_$gate]]
            lassign [fit::conductance [dict get $table v] [dict get $table i(vx$name)] $amplitude] small large
            lappend used $gate
            lappend smalls $small
            lappend larges $large
        }
        dict for {key value} [fit::triode $used $smalls $larges $vcm $amplitude] {
            dict set params ${name}_$key $value
        }
    }
    return $params
}

# small-signal loop from the two ac runs: its zero-phase frequency, and the output side's
# phase and gain as a table over frequency
proc model::ac_result {range vc} {
    set forward [fit::read_table [file join $bench::dir forward_${range}_$vc]]
    set back [fit::read_table [file join $bench::dir back_${range}_$vc]]
    set freqs [dict get $forward frequency]
    set phases [lmap a [dict get $forward forward_ph] b [dict get $back back_ph] {expr {$a + $b}}]
    set frequency [measure::phase_crossing $freqs $phases 0]
    set gains [lmap a [dict get $forward forward_mag] b [dict get $back back_mag] {expr {log($a * $b)}}]
    return [dict create frequency $frequency freqs $freqs phases $phases gains $gains \
        back_ph [dict get $back back_ph] back_mag [dict get $back back_mag]]
}

# the transient's forward phase and gain (current into z2 per volt at q) and i/q
proc model::loop_result {name frequency range} {
    set wave [measure::read_wave [file join $bench::dir $name.txt]]
    set t [measure::column $wave time]
    set periods [expr {$range eq "high" ? 8 : 6}]
    set to [lindex $t end]
    set from [expr {$to - $periods / $frequency}]
    set phasors {}
    foreach vector {v(q) v(i) i(vz2)} {
        lappend phasors [fit::phasor $t [measure::column $wave $vector] $frequency $from $to]
    }
    lassign $phasors q i z
    set degrees [expr {180.0 / acos(-1)}]
    return [dict create \
        phase [expr {([lindex $z 1] - [lindex $q 1]) * $degrees}] \
        gain [expr {[lindex $z 0] / [lindex $q 0]}] \
        iq [expr {[lindex $i 0] / [lindex $q 0]}] \
        q [lindex $q 0] \
        i [lindex $i 0]]
}

proc model::fit_loop {params range} {
    variable points
    set middle [lindex $points 1]
    set forward [dict get $params _loop_$range]
    set slope_run [dict get $params _slope_$range]
    set reference [dict get $forward $middle]

    # the transient's slopes against ln f, from the middle point at two frequencies
    set step [expr {log([dict get $slope_run frequency] / [dict get $reference frequency])}]
    set phase_slope [expr {[fit::angle [expr {[dict get $slope_run phase] - [dict get $reference phase]}]] / $step}]
    set gain_slope [expr {log([dict get $slope_run gain] / [dict get $reference gain]) / $step}]

    set results {}
    foreach vc $points {
        set ac [dict get $params _ac_$range $vc]
        set run [dict get $forward $vc]
        set freqs [dict get $ac freqs]
        set back_phases [dict get $ac back_ph]
        set back_gains [lmap m [dict get $ac back_mag] {expr {log($m)}}]
        set f [fit::phase_zero [dict get $run frequency] [dict get $run phase] $phase_slope [list $freqs $back_phases]]
        set back_gain [expr {exp([fit::table_value $freqs $back_gains $f])}]
        set loop [expr {[dict get $run gain] * ($f / [dict get $run frequency]) ** $gain_slope * $back_gain}]

        # growth from the small-signal loop's slopes of phase and gain, which are smoother than
        # the transient's
        set up [expr {$f * 1.02}]
        set down [expr {$f / 1.02}]
        set span [expr {log($up / $down)}]
        set phases [dict get $ac phases]
        set gains [dict get $ac gains]
        set s [expr {([fit::table_value $freqs $phases $down] - [fit::table_value $freqs $phases $up])
            / $span * acos(-1) / 180.0}]
        set m [expr {([fit::table_value $freqs $gains $up] - [fit::table_value $freqs $gains $down]) / $span}]
        set ratio [expr {1.0 + (($s * $s + $m * $m) / (2.0 * $s)) ** 2}]
        dict set results $vc [dict create frequency $f loop $loop ratio $ratio]
        puts stderr [format "%s range, vc = %.2f V: small-signal %.4f MHz, loop %.4f MHz, |L| %.4f with\
            r2b's gate at vc, i/q %.4f, r %.3f" $range $vc [expr {[dict get $ac frequency] / 1e6}] \
            [expr {$f / 1e6}] $loop [dict get $run iq] $ratio]
    }
    set n [llength $points]
    set ratio [expr {[tcl::mathop::+ {*}[lmap vc $points {dict get $results $vc ratio}]] / $n}]
    dict set params ratio_$range $ratio
    dict set params iq_$range [expr {[tcl::mathop::+ {*}[lmap vc $points {dict get $forward $vc iq}]] / $n}]

    # 1 / w0 = cap / g1 + tau, with r1 at its own swing, and the integrator's gain against g2 / g1
    set xs {}
    set ys {}
    set gains {}
    foreach vc $points {
        set run [dict get $forward $vc]
        set swing [expr {[dict get $run q] * sqrt(($ratio - 1.0) / $ratio)}]
        set g1 [fit::conductance_law $params r1 $vc $swing]
        set g2 0.0
        foreach name [expr {$range eq "high" ? {r2a r2c r2b} : {r2a r2b}}] {
            set g2 [expr {$g2 + [fit::conductance_law $params $name $vc [dict get $run i]]}]
        }
        lappend xs [expr {1.0 / $g1}]
        lappend ys [expr {1.0 / (2.0 * acos(-1) * [dict get $results $vc frequency])}]
        lappend gains [expr {[dict get $results $vc loop] * $g1 / $g2}]
    }
    lassign [fit::line $xs $ys] cap tau
    dict set params cap_$range $cap
    dict set params tau_$range $tau
    dict set params gain_$range [expr {[tcl::mathop::+ {*}$gains] / $n}]

    # how well the fitted law follows the runs
    set worst 0.0
    foreach vc $points {
        set run [dict get $forward $vc]
        set level [expr {([dict get $run q] + [dict get $run i]) / 2.0}]
        set error [expr {abs([fit::frequency $params $range $vc $level] / [dict get $results $vc frequency] - 1) * 100}]
        set worst [expr {max($worst, $error)}]
    }
    dict set params _residual_$range $worst
    return $params
}

proc model::fit_amplitude {params range} {
    variable points
    set timing [amplitude_timing $range]
    dict with timing {}
    set references {}
    set amplitudes {}
    set slopes {}
    set drops {}
    set presets {}
    set kicks {}
    set levels [dict create]
    foreach amplitude {0.45 0.55} {
        set wave [measure::read_wave [file join $bench::dir model_amplitude_${range}_[expr {round($amplitude * 100)}].txt]]
        set t [measure::column $wave time]
        set vg [measure::column $wave v(vg)]
        set vf [measure::column $wave v(xagc.vf)]
        foreach {from to reference} [list $from1 $to1 0.5 $from2 $to2 0.525] {
            lassign [measure::span $t $vf $from $to] first last
            lappend references $reference
            lappend amplitudes $amplitude
            lappend slopes [lindex [fit::line [lrange $t $first $last] [lrange $vf $first $last]] 0]
            set difference [lmap g $vg f $vf {expr {$g - $f}}]
            lappend drops [measure::mean $t $difference $first $last]
        }
        lassign [measure::span $t $vf $from1 $to1] first last
        foreach vector {v(vsum) v(vhi) v(vlo)} {
            dict set levels $amplitude $vector [measure::mean $t [measure::column $wave $vector] $first $last]
        }
        foreach kick [list $kick1 $kick2] vc [list [lindex $points 0] [lindex $points end]] {
            set end [expr {$kick + 395e-9}]
            lappend presets [list $vc [measure::value_at $t $vg $end]]
            lappend kicks [expr {([measure::value_at $t [measure::column $wave v(vpre)] $end] - 0.8) / 0.5}]
        }
    }

    # filter slope = ki (balance vref - a), and r2b's gate sits kp times the error above the filter
    lassign [fit::plane $references $amplitudes $slopes] c1 c2
    set ki [expr {-$c2}]
    if {$ki <= 0} {
        error "the agc's filter does not fall as the amplitude rises ($range range)"
    }
    set balance [expr {$c1 / $ki}]
    set errors [lmap r $references a $amplitudes {expr {$balance * $r - $a}}]
    dict set params balance_$range $balance
    dict set params agc_ki_$range $ki
    dict set params agc_kp_$range [fit::proportion $errors $drops]
    lassign [fit::line [lmap p $presets {lindex $p 0}] [lmap p $presets {lindex $p 1}]] slope intercept
    dict set params preset_$range $intercept
    dict set params preset_${range}_vc $slope
    dict set params _kick_$range [expr {[tcl::mathop::+ {*}$kicks] / [llength $kicks]}]

    # amplitude-good window from the rectifier's gain and its thresholds at vref = 0.5 V
    set low [dict get $levels 0.45 v(vsum)]
    set gain [expr {([dict get $levels 0.55 v(vsum)] - $low) / 0.1}]
    if {$gain <= 0} {
        error "the rectified sum does not grow with amplitude ($range range)"
    }
    dict set params _agood_high_$range [expr {(0.45 + ([dict get $levels 0.45 v(vhi)] - $low) / $gain) / 0.5}]
    dict set params _agood_low_$range [expr {(0.45 + ([dict get $levels 0.45 v(vlo)] - $low) / $gain) / 0.5}]
    return $params
}

# the model in icarus at one setting

proc model::simulate {name params vc range timing} {
    dict with timing {}
    set wave [file join $bench::dir $name.txt]
    set arguments [list +vdda=$::env(SIGNOFF_VDD) +vc=$vc +range=[expr {$range eq "high"}] \
        +enable_ns=[expr {$enable * 1e9}] +stop_ns=[expr {$stop * 1e9}] +wave=$wave]
    dict for {key value} $params {
        lappend arguments +$key=$value
    }
    exec vvp -n [file join $bench::dir qosc_model.vvp] {*}$arguments 2>@1
    set wave [measure::read_wave $wave]
    set part [bench::slice $wave [expr {$stop - $window}] $stop]
    measure::frequency [measure::column $part time] [measure::column $part v(outq)]
}

# block runs

bench::setup
set started [clock seconds]

set texts [model::run [list [model::devices_deck] [model::ac_deck high] [model::ac_deck low]]]
if {![regexp {vcm_final\s*=\s*(\S+)} [lindex $texts 0] -> vcm] || ![string is double -strict $vcm]} {
    error "the bias run gave no vcm"
}
set params [dict create vcm $vcm]
set params [dict merge $params [model::fit_devices $vcm]]

set decks {}
foreach range {low high} {
    foreach vc $model::points {
        set ac [model::ac_result $range $vc]
        dict set params _ac_$range $vc $ac
        lappend decks [model::loop_deck loop_${range}_$vc $vc $range [dict get $ac frequency]]
    }
    set middle [lindex $model::points 1]
    set slope_frequency [expr {1.05 * [dict get $params _ac_$range $middle frequency]}]
    lappend decks [model::loop_deck slope_$range $middle $range $slope_frequency]
}
foreach range {high low} {
    foreach level {0.45 0.55} {
        lappend decks [model::amplitude_deck $range $level]
    }
}
model::run $decks

# fits

foreach range {high low} {
    foreach vc $model::points {
        set frequency [dict get $params _ac_$range $vc frequency]
        dict set params _loop_$range $vc [dict merge [dict create frequency $frequency] \
            [model::loop_result loop_${range}_$vc $frequency $range]]
    }
    set frequency [expr {1.05 * [dict get $params _ac_$range [lindex $model::points 1] frequency]}]
    dict set params _slope_$range [dict merge [dict create frequency $frequency] \
        [model::loop_result slope_$range $frequency $range]]
    set params [model::fit_loop $params $range]
    set params [model::fit_amplitude $params $range]
}
dict set params kick_level [expr {([dict get $params _kick_high] + [dict get $params _kick_low]) / 2}]
dict set params agood_low [expr {([dict get $params _agood_low_high] + [dict get $params _agood_low_low]) / 2}]
dict set params agood_high [expr {([dict get $params _agood_high_high] + [dict get $params _agood_high_low]) / 2}]

set names {vcm}
foreach device {r1 r2a r2c r2b} {
    foreach key {k vt theta shift bend} {
        lappend names ${device}_$key
    }
}
lappend names {*}{cap_high cap_low tau_high tau_low gain_high gain_low ratio_high ratio_low iq_high iq_low
    balance_high balance_low agc_kp_high agc_kp_low agc_ki_high agc_ki_low preset_high preset_high_vc preset_low preset_low_vc
    kick_level agood_low agood_high}
set fitted [dict create]
foreach name $names {
    dict set fitted $name [dict get $params $name]
    bench::figure model_$name [dict get $params $name]
}
fit::write_params [file join $bench::dir params.txt] $fitted "fitted by bench/model.tcl at $::env(SIGNOFF_CORNER)"
foreach range {high low} {
    bench::figure model_fit_residual_${range}_pct [dict get $params _residual_$range]
}
bench::figure block_runs_s [expr {[clock seconds] - $started}]
bench::figure supply_v $::env(SIGNOFF_VDD)

# the model's vc for 8 MHz and 2 MHz at its settled amplitude, with vref at 0.5 V as in the benches

set settings {}
foreach {range target} {high 8e6 low 2e6} {
    set level [expr {[dict get $fitted balance_$range] * 0.5}]
    set vc [fit::vc_for $fitted $range $target $level 3.0]
    dict set settings $range $vc
    bench::figure vc_[expr {round($target / 1e6)}]_v $vc
}

# a third point for the records' check against the transistors, outside the row's figure
set level [expr {[dict get $fitted balance_high] * 0.5}]
dict set settings check [fit::vc_for $fitted high 5e6 $level 3.0]
bench::figure vc_5_v [dict get $settings check]
set timings [dict create \
    high {enable 0.2e-6 stop 3.2e-6 window 1e-6 tstep 1n} \
    check {enable 0.2e-6 stop 3.2e-6 window 1e-6 tstep 1n} \
    low {enable 0.2e-6 stop 6.2e-6 window 2e-6 tstep 2n}]

# the model in icarus, then the transistors at the same settings, both at once

set decks {}
foreach range {high low} {
    lappend decks [bench::fixed_vc_deck transistor_$range [dict get $settings $range] $range \
        [dict get $timings $range]]
}
lappend decks [bench::fixed_vc_deck transistor_check [dict get $settings check] high [dict get $timings check]]
exec iverilog -g2012 -o [file join $bench::dir qosc_model.vvp] \
    [file join $model::root model qosc_model_tb.sv] [file join $model::root model qosc_model.sv] \
    [file join $model::root model qosc_analog.sv] [file join $model::root rtl qosc_seq.sv] 2>@1
set model_frequency [dict create]
foreach range {high low} {
    dict set model_frequency $range [model::simulate model_$range $fitted [dict get $settings $range] $range \
        [dict get $timings $range]]
}
dict set model_frequency check [model::simulate model_check $fitted [dict get $settings check] high \
    [dict get $timings check]]
bench::ngspice {*}$decks

set worst 0.0
foreach {range label} {high 8 low 2} {
    set transistor [dict get [bench::fixed_vc_result transistor_$range [dict get $timings $range]] frequency]
    set modelled [dict get $model_frequency $range]
    bench::figure freq_model_${label}_mhz [expr {$modelled / 1e6}]
    bench::figure freq_transistor_${label}_mhz [expr {$transistor / 1e6}]
    set error [expr {($modelled - $transistor) / $transistor * 100}]
    bench::figure freq_error_${label}_pct $error
    set worst [expr {max($worst, abs($error))}]
}
bench::figure freq_error_pct $worst

set transistor [dict get [bench::fixed_vc_result transistor_check [dict get $timings check]] frequency]
bench::figure freq_model_5_mhz [expr {[dict get $model_frequency check] / 1e6}]
bench::figure freq_transistor_5_mhz [expr {$transistor / 1e6}]
bench::figure freq_error_5_pct [expr {([dict get $model_frequency check] - $transistor) / $transistor * 100}]
bench::figure wall_s [expr {[clock seconds] - $started}]
