set root [pwd]
set output [file join $root build layout allpass.gds]

# device row from the left, pieces of split devices in common-centroid order
set row_order {
    xpd6 xmb0 xmb1 xmb6 xmb11 xmb12 xmb2 xpd3 xmb3 xmb9 xmb10 xmb4 xmb5 xpd8 xmb7 xmb8 xpd7
    xm12 xm13 xm14 xm19 xm20 xm34 xpd1 xpd4
    xm15.1 xm17.1 xm17.2 xm15.2
    xm16.1 xm18.1 xm18.2 xm16.2
    xpd2 xpd5 xm24 xm25 xm26 xm27 xm28 xm29 xm30 xm31 xm32 xm33 xrf xrx xrz2 xm21 xm22 xm23 xk2
    xm37.1 xm35.1 xm35.2 xm37.2
    xrz1 xr1 xm4.1 xm5.1 xm6.1 xm6.2 xm5.2 xm4.2
    xm38.1 xm36.1 xm36.2 xm38.2
    xk1 xm1 xm2 xm3 xra1 xra2 xm8.1 xm9.1 xm9.2 xm8.2 xm7 xm10 xm11 xk6 xk7 xk3 xk4 xk5
    xsn1 xsp1 xsn2 xsp2 xsn3 xsp3 xsn4 xsp4 xsn5 xsp5 xsn6 xsp6
}
set split {xm15 2 xm17 2 xm35 2 xm37 2 xm16 2 xm18 2 xm36 2 xm38 2 xm4 2 xm5 2 xm6 2 xm8 2 xm9 2}

# capacitor row, the icfoa's capacitors above their devices, c2 in the middle of the bank and a
# dummy at each edge of the bank
# a plate larger than the generator's 30 um is split into equal halves
set cap_order {
    xcc3 xcc4 xcc1 xcc2 xcf xcx
    dummy xc1a xc1.1 xc1b xc2a xc2 xc2b xc2c xc1c xc1.2 dummy
    xca1 xca2 xdn xdp
}

# the c2 units sit above the z cascodes to keep z1 short
set cap_anchor {xc2a xc2 xc2b xc2c}
set row_anchor {xm37.1 xm37.2 xm38.1 xm38.2 xk2}

# nets whose lanes are nearest the devices, each between empty lanes
set quiet {x1 z1 y1 xap/m}

# spacing and routing grid, um
set gap 1.5
set track 1.2

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# via of the given kind centred on x y, with metal pads of w by h on both sides, moved by dx
proc via {kind x y {w 0.3} {h 0.3} {dx 0.0}} {
    set layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach layer [dict get $layers $kind] {
        rect $layer [expr {$x + $dx - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $dx + $w / 2}] [expr {$y + $h / 2}]
    }
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# netlists

proc read_spice {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        regsub {\$.*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckts [dict create]
    foreach line $lines {
        set words [string tolower $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                dict set subckts $name ports [lrange $words 2 end]
                dict set subckts $name elements {}
            }
            .ends {}
            x* {
                dict with subckts $name {lappend elements $words}
            }
        }
    }
    return $subckts
}

proc value {text} {
    if {![regexp {^([0-9.eE+-]+)(u|n|p|f|m)?$} $text -> number unit]} {
        error "cannot read value $text"
    }
    set scale [dict get {u 1.0 n 1e-3 {} 1e6 m 1e3 p 1e-6 f 1e-9} $unit]
    return [expr {$number * $scale}]
}

proc flatten {subckts name prefix mapping} {
    set devices {}
    set ports [dict get $subckts $name ports]
    foreach element [dict get $subckts $name elements] {
        set params [dict create]
        set words {}
        foreach word $element {
            if {[regexp {^(\w+)=(.*)$} $word -> key text]} {
                dict set params $key $text
            } else {
                lappend words $word
            }
        }
        set model [lindex $words end]
        set nets {}
        foreach net [lrange $words 1 end-1] {
            if {[dict exists $mapping $net]} {
                lappend nets [dict get $mapping $net]
            } elseif {[lsearch $ports $net] >= 0} {
                error "port $net of $name has no mapping"
            } else {
                lappend nets $prefix$net
            }
        }
        set instance $prefix[lindex $words 0]
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $subckts $model $instance/ $inner]
        } else {
            if {[dict exists $params m] && [dict get $params m] != 1} {
                error "$instance has m=[dict get $params m]; repeat the instance instead"
            }
            lappend devices [dict create name $instance model $model nets $nets params $params]
        }
    }
    return $devices
}

set subckts [dict merge [read_spice [file join $root ip icfoa_p.spice]] [read_spice [file join $root ip allpass.spice]]]
set identity [dict create]
foreach port [dict get $subckts allpass ports] {
    dict set identity $port $port
}
set devices [flatten $subckts allpass "" $identity]

# pieces: devices split for a common centroid, capacitors split to the generator's size

set shorts {}
foreach device $devices {
    lappend shorts [lindex [split [dict get $device name] /] end]
}
set pieces [dict create]
foreach device $devices {
    set short [lindex [split [dict get $device name] /] end]
    if {[llength [lsearch -all $shorts $short]] > 1} {
        set short [dict get $device name]
    }
    set params [dict get $device params]
    if {[dict get $device model] eq "cap_cmim"} {
        set area [expr {[value [dict get $params w]] * [value [dict get $params l]]}]
        set parts [expr {int(ceil($area / 900.0 - 1e-9))}]
        if {$parts > 1} {
            set side [format %.2f [expr {sqrt($area / $parts)}]]
            dict set device params w ${side}u
            dict set device params l ${side}u
        }
    } else {
        set parts [expr {[dict exists $split $short] ? [dict get $split $short] : 1}]
    }
    for {set k 1} {$k <= $parts} {incr k} {
        dict set pieces [expr {$parts > 1 ? "$short.$k" : $short}] [list $device $parts]
    }
}

set row {}
set caps {}
foreach piece [concat $row_order $cap_order] {
    if {$piece ne "dummy" && ![dict exists $pieces $piece]} {
        puts "note: the placement names $piece, which is not in the netlist"
    }
}
foreach piece $cap_order {
    if {$piece eq "dummy" || [dict exists $pieces $piece]} {
        lappend caps $piece
    }
}
foreach piece $row_order {
    if {[dict exists $pieces $piece]} {
        lappend row $piece
    }
}

proc signal_nets {piece} {
    set nets {}
    foreach net [dict get [lindex [dict get $::pieces $piece] 0] nets] {
        if {$net ni {vdda vssa} && $net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

proc model_of {piece} {
    return [dict get [lindex [dict get $::pieces $piece] 0] model]
}

# whether a piece may go in right after position j, splitting no quad, no group of capacitors on
# one top plate net and not the bank
proc cut_ok {order j} {
    set dummies [lsearch -all $order dummy]
    if {[llength $dummies] >= 2 && $j >= [lindex $dummies 0] && $j < [lindex $dummies end]} {
        return 0
    }
    set left [lindex $order $j]
    set right [lindex $order [expr {$j + 1}]]
    if {$right eq "" || $left eq "dummy" || $right eq "dummy"} {
        return 1
    }
    if {[model_of $left] eq "cap_cmim" && [model_of $right] eq "cap_cmim"} {
        return [expr {[lindex [dict get [lindex [dict get $::pieces $left] 0] nets] 0] ne [lindex [dict get [lindex [dict get $::pieces $right] 0] nets] 0]}]
    }
    set before [lmap piece [lrange $order 0 $j] {lindex [split $piece .] 0}]
    foreach piece [lrange $order [expr {$j + 1}] end] {
        if {[lindex [split $piece .] 0] in $before} {
            return 0
        }
    }
    return 1
}

# a piece not named above goes after the piece that shares most signal nets with it, one of its own
# model first, outside the bank
# a capacitor with no relative goes just left of the bank, where y1 and the icfoa's inner nodes meet,
# and a device with none at the row's end
proc insert_piece {order piece} {
    set dummies [lsearch -all $order dummy]
    set best 0
    set anchor -1
    set k 0
    foreach other $order {
        set inside [expr {[llength $dummies] >= 2 && $k >= [lindex $dummies 0] && $k <= [lindex $dummies end]}]
        if {$other ne "dummy" && !$inside} {
            set shared 0
            foreach net [signal_nets $piece] {
                if {$net in [signal_nets $other]} {
                    incr shared
                }
            }
            set score [expr {$shared > 0 ? 2 * $shared + ([model_of $other] eq [model_of $piece]) : 0}]
            if {$score > $best} {
                set best $score
                set anchor $k
            }
        }
        incr k
    }
    if {$anchor < 0} {
        if {[model_of $piece] eq "cap_cmim" && [llength $dummies] > 0} {
            return [linsert $order [lindex $dummies 0] $piece]
        }
        return [concat $order [list $piece]]
    }
    for {set j $anchor} {$j < [llength $order] - 1 && ![cut_ok $order $j]} {incr j} {}
    return [linsert $order [expr {$j + 1}] $piece]
}

dict for {piece entry} $pieces {
    if {$piece in $row || $piece in $caps} {
        continue
    }
    if {[model_of $piece] eq "cap_cmim"} {
        set caps [insert_piece $caps $piece]
        set order $caps
    } else {
        set row [insert_piece $row $piece]
        set order $row
    }
    set before [lindex $order [expr {[lsearch $order $piece] - 1}]]
    puts "note: the placement does not name $piece, which goes after [expr {$before eq "" ? "nothing" : $before}]"
}

# a range switch joins the node to a port through its channel, with its gate on a port too
proc switch_of {nets node ports} {
    lassign $nets drain gate source
    if {$drain eq $node} {
        set other $source
    } elseif {$source eq $node} {
        set other $drain
    } else {
        return 0
    }
    return [expr {[lsearch $ports $other] >= 0 && [lsearch $ports $gate] >= 0}]
}

# a bank unit whose bottom plate only meets its range switches gets them drawn right below it, so
# that the node left floating in the other range stays small
set ports [dict get $subckts allpass ports]
set switched [dict create]
foreach piece $caps {
    if {$piece eq "dummy"} {
        continue
    }
    set bottom [lindex [dict get [lindex [dict get $pieces $piece] 0] nets] 1]
    if {[lsearch $ports $bottom] >= 0 || [dict exists $switched $bottom]} {
        continue
    }
    set members {}
    set plates 0
    set alone 1
    dict for {other entry} $pieces {
        set device [lindex $entry 0]
        set nets [dict get $device nets]
        if {[lsearch $nets $bottom] < 0} {
            continue
        }
        if {[dict get $device model] eq "cap_cmim"} {
            incr plates
        } elseif {[string match sg13_hv_* [dict get $device model]] && [switch_of $nets $bottom $ports]} {
            lappend members $other
        } else {
            set alone 0
        }
    }
    if {$alone && $plates == 1 && [llength $members] > 0} {
        dict set switched $bottom $members
        set row [lmap other $row {expr {[lsearch $members $other] >= 0 ? [continue] : $other}}]
    }
}

# the row's devices hang from one line so that short devices get short columns
set row_top 0.0
foreach piece $row {
    set device [lindex [dict get $pieces $piece] 0]
    set params [dict get $device params]
    set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set span [expr {[string match sg13_hv_* [dict get $device model]] ? [value [dict get $params w]] / $ng : [value [dict get $params l]]}]
    set row_top [expr {max($row_top, $span + 8.0)}]
}

# device generation, returns the child's ports in its own frame and its bbox

proc child_ports {instance} {
    set child [instance list celldef $instance]
    load $child
    select top cell
    set bbox [box values]
    set ports [dict create]
    set i [port first]
    while {$i != -1} {
        findlabel [port $i name]
        set spot [box values]
        dict set ports [port $i name] [list [lindex $spot 0] [lindex $spot 1]]
        set i [port $i next]
    }
    load allpass
    return [list $bbox $ports]
}

proc place {instance kind x y arguments {top ""}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$kind $instance {*}$arguments
    select cell $instance
    set outer [box values]
    if {$top ne ""} {
        move n [format %.2f [expr {$top - [lindex $outer 3]}]]um
        select cell $instance
        set outer [box values]
    }
    set ::placed($instance) $outer
    lassign [child_ports $instance] bbox ports
    set dx [expr {[lindex $outer 0] - [lindex $bbox 0]}]
    set dy [expr {[lindex $outer 1] - [lindex $bbox 1]}]
    set moved [dict create]
    dict for {name spot} $ports {
        dict set moved $name [list [expr {[lindex $spot 0] + $dx}] [expr {[lindex $spot 1] + $dy}]]
    }
    select clear
    return [list $outer $moved]
}

# terminals: net, column x, the y where its column starts, and whether it lies above the channel
set terminals {}
set columns {}
set links [dict create]
set cap_columns {}

proc terminal {net x y {zone 0}} {
    if {[dict exists $::links $net]} {
        dict lappend ::links $net [list [snap $x] [snap $y]]
        return
    }
    lappend ::terminals [list $net [snap $x] [snap $y] $zone]
    lappend ::columns [snap $x]
}

# column pitch, wider beside a quiet net
proc spacing {net} {
    return [expr {[lsearch $::quiet $net] >= 0 ? 1.2 : 0.6}]
}

# columns of a mos from its ports: source, body, gate, drain
proc mos_columns {ports ng drain gate source zone} {
    if {$ng == 1} {
        set left [lindex [dict get $ports D] 0]
        set right [lindex [dict get $ports S] 0]
    } else {
        set left [lindex [dict get $ports D0] 0]
        set right [expr {$left + $ng * ([lindex [dict get $ports S1] 0] - $left)}]
    }
    set ring_left [expr {$left - 0.51}]
    set ring_right [expr {$right + 0.51}]
    set x_source [expr {$ring_left - [spacing $source]}]
    set x_body [expr {$zone ? $ring_right : $ring_left}]
    set x_gate [expr {$ring_right + ($zone ? 0.6 : 0) + [spacing $gate]}]
    set x_drain [expr {$x_gate + max([spacing $gate], [spacing $drain])}]
    return [list $x_source $x_body $x_gate $x_drain]
}

# whether any of the net and column pairs comes too close to a column taken
proc crowded {pairs taken} {
    foreach pair $pairs {
        lassign $pair net x
        if {[dict exists $::links $net]} {
            continue
        }
        foreach used $taken {
            if {abs($used - $x) < [spacing $net] + 0.01} {
                return 1
            }
        }
    }
    return 0
}

# mos: gates strapped on metal1 at both pad rows, drains on metal2 and sources on metal3
# zone is empty in the row, "trial" to find a free place above the channel, or the top y there
proc draw_mos {piece device parts x {zone ""}} {
    global gap
    set params [dict get $device params]
    set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set w [value [dict get $params w]]
    set l [value [dict get $params l]]
    if {$parts > 1} {
        set w [expr {$w / $parts}]
        if {$ng % $parts == 0} {
            set ng [expr {$ng / $parts}]
        }
    }
    set finger [expr {$w / $ng}]
    if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
        error "$piece has fingers of $finger um, off the 10 nm grid on which the generator draws contacts"
    }
    lassign [dict get $device nets] drain gate source bulk
    set kind [dict get $device model]

    set arguments [list w $finger l $l nf $ng guard 1 viasrc 0 viadrn 0 viagate 0]
    set above [expr {$zone ne ""}]
    if {$zone eq ""} {
        lassign [place $piece $kind $x 0 $arguments $::row_top] outer ports
    } elseif {$zone eq "trial"} {
        lassign [place $piece $kind $x 0 $arguments] outer ports
    } else {
        lassign [place $piece $kind $x 0 $arguments $zone] outer ports
    }

    lassign [mos_columns $ports $ng $drain $gate $source $above] x_source x_body x_gate x_drain

    # a trial above the channel steps right until its columns miss the capacitors' columns, then leaves
    if {$zone eq "trial"} {
        set pairs [list $source $x_source $bulk $x_body $gate $x_gate $drain $x_drain]
        set step 0.0
        while {[crowded [lmap {net column} $pairs {list $net [expr {$column + $step}]}] $::cap_columns]} {
            set step [expr {$step + 0.3}]
            if {$step > 30} {
                error "no free columns for $piece above the channel"
            }
        }
        select cell $piece
        delete
        set columns {}
        foreach {net column} $pairs {
            if {![dict exists $::links $net]} {
                lappend columns $net [snap [expr {$column + $step}]]
                lappend ::columns [snap [expr {$column + $step}]]
            }
        }
        return [list [expr {$x + $step}] [expr {max([lindex $outer 2], $x_drain + 0.3) + $step + $gap}] $columns]
    }

    set stripes {}
    if {$ng == 1} {
        lappend stripes [lindex [dict get $ports D] 0] [lindex [dict get $ports S] 0]
        set gates [list [dict get $ports G]]
    } else {
        set first [lindex [dict get $ports D0] 0]
        set pitch [expr {[lindex [dict get $ports S1] 0] - $first}]
        for {set k 0} {$k <= $ng} {incr k} {
            lappend stripes [expr {$first + $k * $pitch}]
        }
        set gates {}
        for {set k 0} {$k < $ng} {incr k} {
            lappend gates [dict get $ports G$k]
        }
    }
    lassign [dict get $ports B] centre ring_bottom
    set middle [lindex [dict get $ports [expr {$ng == 1 ? "D" : "D0"}]] 1]
    set ring_left [expr {[lindex $stripes 0] - 0.51}]
    set ring_right [expr {[lindex $stripes end] + 0.51}]
    set y_source [expr {$ring_bottom - 1.4}]

    set ring_top [expr {2 * $middle - $ring_bottom}]
    set gate_top [lindex $gates 0 1]
    set gate_bottom [expr {2 * $middle - $gate_top}]

    # on a narrow finger the stripe via pads get low to clear the gate straps, and the pads that go on
    # to metal3, alone on metal2, get wide for its minimum area, the last one inwards
    set pad [expr {min(0.6, floor((2 * abs($gate_top - $middle) - 0.64) * 100 + 1e-6) / 100)}]
    if {$pad < 0.3} {
        error "$piece has fingers of $finger um, too narrow for a via between its gate straps"
    }
    set pad_width [expr {max(0.26, ceil(0.145 / $pad * 100 - 1e-6) / 100)}]
    set pad_shift [expr {(0.26 - $pad_width) / 2}]
    foreach y [list $gate_top $gate_bottom] {
        rect metal1 [expr {[lindex $gates 0 0] - 0.23}] [expr {$y - 0.11}] [expr {[lindex $gates end 0] + 0.23}] [expr {$y + 0.11}]
    }

    # with an even finger count a quiet drain takes the inner stripes, which leave upwards on metal3,
    # while the outer stripes leave downwards on metal2 and the gate leaves from the top pads to the left
    if {!$above && $ng % 2 == 0 && [lsearch $::quiet $drain] >= 0 && [lsearch $::quiet $source] < 0} {
        set x_outer [expr {$ring_left - [spacing $source]}]
        set x_gate [expr {$x_outer - max([spacing $source], [spacing $gate])}]
        set x_inner [expr {$ring_right + [spacing $drain]}]
        set y_inner [expr {$ring_top + 0.7}]
        set y_outer [expr {$ring_bottom - 0.7}]

        set gate_x [lindex $gates 0 0]
        rect metal1 [expr {$gate_x - 0.15}] [expr {$gate_top - 0.11}] [expr {$gate_x + 0.15}] [expr {$gate_top + 0.11}]
        rect metal2 [expr {$x_gate - 0.15}] [expr {$gate_top - 0.11}] [expr {$gate_x + 0.15}] [expr {$gate_top + 0.11}]
        rect via1 [expr {$gate_x - 0.1}] [expr {$gate_top - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_top + 0.1}]
        via via2 $x_gate $gate_top 0.3 0.5
        terminal $gate $x_gate $gate_top

        set k 0
        foreach stripe $stripes {
            if {$k % 2 == 0} {
                via via1 $stripe $middle 0.26 $pad
                rect metal2 [expr {$stripe - 0.13}] [expr {$y_outer - 0.15}] [expr {$stripe + 0.13}] $middle
            } else {
                set dx [expr {$k == $ng ? $pad_shift : 0.0}]
                via via1 $stripe $middle $pad_width $pad $dx
                via via2 $stripe $middle $pad_width $pad $dx
                rect metal3 [expr {$stripe - 0.13}] $middle [expr {$stripe + 0.13}] [expr {$y_inner + 0.15}]
            }
            incr k
        }
        rect metal2 [expr {$x_outer - 0.15}] [expr {$y_outer - 0.15}] [expr {[lindex $stripes end] + 0.13}] [expr {$y_outer + 0.15}]
        via via2 $x_outer $y_outer 0.3 0.5
        terminal $source $x_outer $y_outer
        rect metal3 [expr {[lindex $stripes 1] - 0.13}] [expr {$y_inner - 0.15}] [expr {$x_inner + 0.15}] [expr {$y_inner + 0.15}]
        terminal $drain $x_inner $y_inner

        via via1 $x_body $middle 0.3 0.6
        via via2 $x_body $middle 0.3 0.6
        terminal $bulk $x_body $middle
        return [expr {max([lindex $outer 2], $x_inner + 0.3) + $gap}]
    }

    # a quiet drain leaves upwards next to the channel, and the gate then leaves from the bottom pads
    if {!$above && [lsearch $::quiet $drain] >= 0} {
        set y_drain [expr {$ring_top + 0.7}]
        set gate_y $gate_bottom
    } else {
        set y_drain [expr {$ring_bottom - 0.7}]
        set gate_y $gate_top
    }

    # gate exit to the right
    set gate_x [lindex $gates end 0]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.11}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.11}]
    rect metal2 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.11}] [expr {$x_gate + 0.15}] [expr {$gate_y + 0.11}]
    rect via1 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
    via via2 $x_gate $gate_y 0.3 0.5
    terminal $gate $x_gate $gate_y $above

    # drains and sources
    set k 0
    foreach stripe $stripes {
        if {$k % 2 == 0} {
            via via1 $stripe $middle 0.26 $pad
            rect metal2 [expr {$stripe - 0.13}] [expr {min($y_drain - 0.15, $middle)}] [expr {$stripe + 0.13}] [expr {max($y_drain + 0.15, $middle)}]
        } else {
            set dx [expr {$k == $ng ? $pad_shift : 0.0}]
            via via1 $stripe $middle $pad_width $pad $dx
            via via2 $stripe $middle $pad_width $pad $dx
            rect metal3 [expr {$stripe - 0.13}] [expr {$y_source - 0.15}] [expr {$stripe + 0.13}] $middle
        }
        incr k
    }
    rect metal2 [expr {[lindex $stripes 0] - 0.13}] [expr {$y_drain - 0.15}] [expr {$x_drain + 0.15}] [expr {$y_drain + 0.15}]
    via via2 $x_drain $y_drain 0.3 0.5
    terminal $drain $x_drain $y_drain $above
    rect metal3 [expr {$x_source - 0.15}] [expr {$y_source - 0.15}] [expr {[lindex $stripes [expr {$ng % 2 ? $ng : $ng - 1}]] + 0.13}] [expr {$y_source + 0.15}]
    terminal $source $x_source $y_source $above

    # body from the guard ring, on the right above the channel where the source strap runs on the left
    via via1 $x_body $middle 0.3 0.6
    via via2 $x_body $middle 0.3 0.6
    terminal $bulk $x_body $middle $above

    return [expr {max([lindex $outer 2], $x_drain + 0.3) + $gap}]
}

# poly resistor: both heads leave to the right on metal2, a quiet net from the top
proc draw_resistor {piece device x} {
    global gap
    set params [dict get $device params]
    set w [value [dict get $params w]]
    set l [value [dict get $params l]]
    lassign [dict get $device nets] head tail bulk
    if {[lsearch $::quiet $tail] >= 0 && [lsearch $::quiet $head] < 0} {
        lassign [list $tail $head] head tail
    }
    lassign [place $piece [dict get $device model] $x 0 [list w $w l $l bar 0 vias 0] $::row_top] outer ports
    lassign [dict get $ports B] centre ring_bottom
    set ring_left [expr {$centre - $w / 2 - 0.56}]
    set ring_right [expr {$centre + $w / 2 + 0.56}]
    set x_head [expr {$ring_right + 0.6}]
    set x_tail [expr {$x_head + 0.6}]
    foreach {name net x_exit} [list R1 $head $x_head R2 $tail $x_tail] {
        lassign [dict get $ports $name] px py
        rect metal1 [expr {$px - 0.15}] [expr {$py - 0.13}] [expr {$px + 0.15}] [expr {$py + 0.13}]
        rect metal2 [expr {$px - 0.15}] [expr {$py - 0.13}] [expr {$x_exit + 0.15}] [expr {$py + 0.13}]
        rect via1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
        via via2 $x_exit $py 0.3 0.5
        terminal $net $x_exit $py
    }
    set middle [expr {([lindex $outer 1] + [lindex $outer 3]) / 2}]
    via via1 $ring_left $middle 0.3 0.6
    via via2 $ring_left $middle 0.3 0.6
    terminal $bulk $ring_left $middle
    return [expr {max([lindex $outer 2], $x_tail + 0.3) + $gap}]
}

# mim capacitor: bottom plate and top plate each drop to a column below the cap, both columns
# inside the plate; a unit with no free pair of columns there moves right, and returns by how much
proc plan_cap {piece device x} {
    set params [dict get $device params]
    set w [value [dict get $params w]]
    set l [value [dict get $params l]]
    set plate [expr {$w + 1.2}]
    lassign [dict get $device nets] top bottom
    for {set k 0} {$k < 400} {incr k} {
        set moved [expr {$x + $k * 0.3}]
        set x_bottom [column_between [expr {$moved + 1.0}] [expr {$moved + $plate - 1.0}] $bottom $::columns]
        if {$x_bottom eq ""} {
            continue
        }
        set x_top [column_between [expr {$moved + $plate - 1.7}] [expr {$moved + 1.5}] $top [concat $::columns $x_bottom]]
        if {$x_top eq ""} {
            continue
        }
        lappend ::columns $x_bottom $x_top
        lappend ::cap_columns $x_bottom $x_top
        return [list $piece $device $moved $w $l $x_bottom $x_top [expr {$k * 0.3}]]
    }
    error "no free columns under $piece"
}

# a column keeps its net's spacing to every column taken
proc column_clear {x net taken} {
    foreach used $taken {
        if {abs($used - $x) < [spacing $net]} {
            return 0
        }
    }
    return 1
}

# first column from start towards end that keeps its net's spacing to the columns taken, or ""
proc column_between {start end net taken} {
    set step [expr {$end >= $start ? 0.3 : -0.3}]
    set steps [expr {int(floor(abs($end - $start) / 0.3 + 1e-9))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set x [expr {$start + $k * $step}]
        if {[column_clear $x $net $taken]} {
            return [snap $x]
        }
    }
    return ""
}

proc draw_cap {plan y} {
    lassign $plan piece device x w l x_bottom x_top drop
    lassign [dict get $device nets] top bottom
    lassign [place $piece cap_cmim $x $y [list w $w l $l]] outer ports
    set y1 [lindex $outer 1]

    rect metal5 [expr {$x_bottom - 0.25}] [expr {$y1 - 1.5}] [expr {$x_bottom + 0.25}] [expr {$y1 + 0.1}]
    via via4 $x_bottom [expr {$y1 - 1.2}] 0.3 0.5
    via via3 $x_bottom [expr {$y1 - 1.2}] 0.3 0.5
    if {![dict exists $::switched $bottom]} {
        lappend ::terminals [list $bottom $x_bottom [snap [expr {$y1 - 1.2}]] 0]
    }

    rect metal6 [expr {$x_top - 0.82}] [expr {$y1 - 4.0}] [expr {$x_top + 0.82}] [expr {$y1 + 1.5}]
    if {!$drop} {
        return $y1
    }
    rect metal5 [expr {$x_top - 0.5}] [expr {$y1 - 4.0}] [expr {$x_top + 0.5}] [expr {$y1 - 2.4}]
    rect via5 [expr {$x_top - 0.31}] [expr {$y1 - 3.02}] [expr {$x_top + 0.31}] [expr {$y1 - 2.4}]
    via via4 $x_top [expr {$y1 - 3.7}] 0.3 0.5
    via via3 $x_top [expr {$y1 - 3.7}] 0.3 0.5
    lappend ::terminals [list $top $x_top [snap [expr {$y1 - 3.7}]] 0]
    return $y1
}

proc free_column {x net {step 0.3}} {
    global columns
    for {set k 0} {$k < 200} {incr k} {
        if {[column_clear $x $net $columns]} {
            return [snap $x]
        }
        set x [expr {$x + $step}]
    }
    error "no free column near $x"
}

# draw

load allpass
box 0 0 0 0

set x 0.0
foreach piece $row {
    lassign [dict get $pieces $piece] device parts
    switch -- [dict get $device model] {
        sg13_hv_nmos - sg13_hv_pmos {set x [draw_mos $piece $device $parts $x]}
        rppd - rhigh {set x [draw_resistor $piece $device $x]}
        default {error "no drawing for [dict get $device model]"}
    }
}
select top cell
set row_top [lindex [box values] 3]

set groups_index {}

# capacitor row above the channel, a dummy as large as the bank unit beside it, both plates on vssa
set units {}
foreach piece $caps {
    if {$piece ne "dummy"} {
        lappend units [list $piece [lindex [dict get $pieces $piece] 0]]
    } else {
        lappend units dummy
    }
}
set leading 1
for {set k 0} {$k < [llength $units]} {incr k} {
    if {[lindex $units $k] ne "dummy"} {
        continue
    }
    set neighbour [lindex $units [expr {$leading ? $k + 1 : $k - 1}] 1]
    set leading [expr {!$leading}]
    dict set neighbour nets {vssa vssa}
    lset units $k [list dummy$k $neighbour]
}

set offsets [dict create]
set x 0.0
foreach unit $units {
    lassign $unit piece device
    dict set offsets $piece $x
    set x [expr {$x + [value [dict get $device params w]] + 1.2 + $gap}]
}
set cap_centre {}
foreach piece $cap_anchor {
    if {[dict exists $offsets $piece]} {
        set device [lindex [dict get $pieces $piece] 0]
        lappend cap_centre [expr {[dict get $offsets $piece] + ([value [dict get $device params w]] + 1.2) / 2}]
    }
}
set row_centre {}
foreach piece $row_anchor {
    if {[info exists placed($piece)]} {
        lassign $placed($piece) x1 y1 x2 y2
        lappend row_centre [expr {($x1 + $x2) / 2}]
    }
}
set shift 0.0
if {[llength $cap_centre] > 0 && [llength $row_centre] > 0} {
    set shift [expr {[tcl::mathop::+ {*}$row_centre] / [llength $row_centre] - [tcl::mathop::+ {*}$cap_centre] / [llength $cap_centre]}]
}
set plans {}
set push 0.0
foreach unit $units {
    lassign $unit piece device
    set plan [plan_cap $piece $device [expr {[dict get $offsets $piece] + $shift + $push}]]
    set push [expr {$push + [lindex $plan end]}]
    lappend plans [lrange $plan 0 end-1]
}

# neighbours that share a top plate net are joined on topmetal1 and drop one column, from the unit
# nearest the middle that has no switches under it
set groups {}
foreach plan $plans {
    set top [lindex [dict get [lindex $plan 1] nets] 0]
    if {[llength $groups] > 0 && [lindex $groups end 0] eq $top} {
        lset groups end 1 [concat [lindex $groups end 1] [list [llength $groups_index]]]
    } else {
        lappend groups [list $top [list [llength $groups_index]]]
    }
    lappend groups_index $top
}
foreach group $groups {
    set members [lindex $group 1]
    set middle [lindex $members [expr {[llength $members] / 2}]]
    set distance 1e9
    foreach member $members {
        set bottom [lindex [dict get [lindex $plans $member 1] nets] 1]
        if {![dict exists $switched $bottom] && abs($member - $middle) < $distance} {
            set distance [expr {abs($member - $middle)}]
            set chosen $member
        }
    }
    if {$distance < 1e9} {
        set middle $chosen
    }
    foreach member $members {
        lset plans $member [concat [lrange [lindex $plans $member] 0 6] [expr {$member == $middle}]]
    }
}

# range switches above the channel on lanes of their own, each such net joined to the channel by one
# riser in a gap between capacitors
dict for {net members} $switched {
    dict set links $net {}
}
set zone {}
set zone_nets {}
set zone_height 0.0
set gaps {}
foreach plan $plans {
    lassign $plan piece device x w l x_bottom x_top drop
    set bottom [lindex [dict get $device nets] 1]
    if {![dict exists $switched $bottom]} {
        continue
    }
    lappend gaps [expr {$x + $w + 1.2 + $gap / 2}]
    set x [expr {$x_bottom + 0.9}]
    foreach member [dict get $switched $bottom] {
        lassign [dict get $pieces $member] unit parts
        lassign [draw_mos $member $unit $parts $x trial] spot x found
        lappend zone [list $member $spot]
        foreach {net column} $found {
            if {[lsearch $zone_nets $net] < 0} {
                lappend zone_nets $net
            }
        }
        lassign $placed($member) x1 y1 x2 y2
        set zone_height [expr {max($zone_height, $y2 - $y1 + 1.8)}]
    }
    if {$drop && $x - $gap > $x_top - 0.6} {
        puts "note: the switches of $piece reach past its top plate column"
    }
}
set risers [dict create]
set k 0
foreach net $zone_nets {
    set x [free_column [lindex $gaps [expr {$k % [llength $gaps]}]] $net]
    lappend columns $x
    dict set risers $net $x
    lappend terminals [list $net $x riser 0]
    incr k
}

# channel: one metal4 trunk a net, packed left to right
set spans [dict create]
foreach terminal $terminals {
    lassign $terminal net x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
foreach plan $plans {
    lassign $plan piece device x w l x_bottom x_top drop
    lassign [dict get $device nets] top bottom
    set nets {}
    set tops {}
    if {![dict exists $switched $bottom]} {
        lappend nets $bottom
        lappend tops $x_bottom
    }
    if {$drop} {
        lappend nets $top
        lappend tops $x_top
    }
    foreach net $nets column $tops {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $column)}] [expr {max($high, $column)}]]
        } else {
            dict set spans $net [list $column $column]
        }
    }
}
foreach port $ports {
    if {![dict exists $spans $port]} {
        error "port $port reaches no device"
    }
}

set tracks {}
set lanes [dict create]
foreach net $quiet {
    if {[dict exists $spans $net]} {
        dict set lanes $net [expr {[llength $tracks] + 1}]
        lappend tracks 1e9 1e9 1e9
    }
}
foreach net [lsort -command {apply {{a b} {
    expr {[lindex [dict get $::spans $a] 0] < [lindex [dict get $::spans $b] 0] ? -1 : 1}
}}} [dict keys $spans]] {
    if {[dict exists $lanes $net]} {
        continue
    }
    lassign [dict get $spans $net] low high
    set lane -1
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        if {[lindex $tracks $k] + 1.0 < $low} {
            set lane $k
            break
        }
    }
    if {$lane < 0} {
        set lane [llength $tracks]
        lappend tracks 0
    }
    lset tracks $lane [expr {max($high, $low + 1.0)}]
    dict set lanes $net $lane
}
lappend tracks 1e9
set channel [expr {$row_top + 1.5}]
set cap_y [expr {$channel + [llength $tracks] * $track + 6.0}]
if {[llength $zone] > 0} {
    set zone_floor [expr {$channel + [llength $tracks] * $track + 1.0}]
    set zone_lanes [dict create]
    set k 0
    foreach net $zone_nets {
        dict set zone_lanes $net [expr {$zone_floor + $k * $track}]
        incr k
    }
    set cap_y [expr {$zone_floor + [llength $zone_nets] * $track + 1.0 + $zone_height + 4.5}]
    foreach entry $zone {
        lassign $entry member spot
        lassign [dict get $pieces $member] unit parts
        draw_mos $member $unit $parts $spot [expr {$cap_y - 4.5}]
    }

    # zone lanes, their columns and the risers
    set zone_spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y0 above
        if {$above || $y0 eq "riser"} {
            dict lappend zone_spans $net $x
        }
    }
    dict for {net xs} $zone_spans {
        set y [dict get $zone_lanes $net]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    }
    set moved {}
    foreach terminal $terminals {
        lassign $terminal net x y0 above
        if {$above} {
            set y [dict get $zone_lanes $net]
            rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
            via via3 $x $y 0.3 0.3
            continue
        }
        if {$y0 eq "riser"} {
            set y0 [dict get $zone_lanes $net]
            via via3 $x $y0 0.3 0.3
        }
        lappend moved [list $net $x $y0 0]
    }
    set terminals $moved
}
foreach plan $plans {
    set plate_bottom [draw_cap $plan $cap_y]
}
foreach group $groups {
    set members [lindex $group 1]
    if {[llength $members] > 1} {
        set left [lindex $plans [lindex $members 0] 6]
        set right [lindex $plans [lindex $members end] 6]
        rect metal6 [expr {$left - 0.82}] [expr {$plate_bottom - 4.0}] [expr {$right + 0.82}] [expr {$plate_bottom - 2.36}]
    }
}

# each switch meets its capacitor's bottom plate on metal3 just under the capacitor
dict for {net points} $links {
    foreach plan $plans {
        lassign $plan piece device x w l x_bottom
        if {[lindex [dict get $device nets] 1] ne $net} {
            continue
        }
        set y_link [expr {$plate_bottom - 1.2}]
        foreach point $points {
            lassign $point px py
            rect metal3 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$y_link + 0.15}]
            rect metal3 [expr {min($px, $x_bottom) - 0.15}] [expr {$y_link - 0.15}] [expr {max($px, $x_bottom) + 0.15}] [expr {$y_link + 0.15}]
        }
    }
}

# trunks, columns and port labels
foreach net [dict keys $spans] {
    lassign [dict get $spans $net] low high
    set high [expr {max($high, $low + 1.0)}]
    set y [expr {$channel + [dict get $lanes $net] * $track}]
    rect metal4 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    if {[lsearch $ports $net] >= 0} {
        box [snap [expr {$low - 0.15}]]um [snap [expr {$y - 0.15}]]um [snap [expr {$low + 0.15}]]um [snap [expr {$y + 0.15}]]um
        label $net c metal4
        port make
    }
}
foreach terminal $terminals {
    lassign $terminal net x y0
    set y [expr {$channel + [dict get $lanes $net] * $track}]
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $y0) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $y0) + 0.15}]
    via via3 $x $y 0.3 0.3
}

file mkdir [file dirname $output]
select top cell
gds write $output
exec $::env(PYTHON_EXE) [file join $root layout resistor_marks.py] $output
quit -noprompt
