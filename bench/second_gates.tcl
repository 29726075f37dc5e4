source [file join [file dirname [info script]] .. tcl bench.tcl]

# a second burst with the sequencer as its routed netlist: en rises again 1.5 us after a 4.4 us
# burst, 7 ns into a high phase of clk, whose first rising edge is at 13 ns
set vc [bench::vc_8mhz second_gates]
set first 0.6e-6
set enable 6.5e-6
set stop [expr {$enable + 5.2e-6}]

bench::setup

# the kit's cell models under icarus, whose specify blocks it cannot read
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
exec iverilog -g2012 -gno-specify -s seq_gates_top -o [file join $bench::dir qosc_seq_gates.vvp] \
    [file join $bench::root flow qosc_seq_routed.v] [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v] \
    [file join $bench::root bench seq_gates_top.sv] 2>@1

set body "
xdut vdda 0 vddd vc vref en rstn range clk outi outq ready timeout qosc
vdda vdda 0 pwl(0 0 0.1u {vdd})
vddd vddd 0 pwl(0 0 0.1u {vddd})
vvc vcs 0 $vc
rvc vcs vc 10k
vvref vrefs 0 0.5
rvref vrefs vref 2k
ven ens 0 pwl(0 0 $first 0 [expr {$first + 1e-9}] {vddd} 5.0u {vddd} 5.001u 0 $enable 0 [expr {$enable + 1e-9}] {vddd})
ren ens en 200
vrst rsts 0 {vddd}
rrst rsts rstn 200
vrange ranges 0 {vddd}
rrange ranges range 200
vclk clks 0 pulse(0 {vddd} 13n 1n 1n 19n 40n)
rclk clks clk 200
cli outi 0 2p
clq outq 0 2p
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $bench::saved]
tran 1n $stop uic
rusage trantime
wrdata second_gates.txt [join $bench::saved]
.endc"
bench::ngspice [bench::deck second_gates "second_gates: two bursts, sequencer as its routed netlist, vc = $vc V" $body qosc_seq_gates.vvp]

# kick of each burst, after its en
set wave [measure::read_wave [file join $bench::dir second_gates.txt]]
foreach {label from to} [list first $first 5.0e-6 second $enable $stop] {
    set part [bench::slice $wave $from $to]
    set rise [bench::rise_time $part v(xdut.kick) 1.5 $from]
    if {$rise eq ""} {
        puts stderr "second_gates: no kick in the $label burst"
        continue
    }
    bench::figure kick_${label}_delay_ns [expr {($rise - $from) * 1e9}]
    set fall [bench::fall_time $part v(xdut.kick) 1.5 $rise]
    if {$fall ne ""} {
        bench::figure kick_${label}_width_ns [expr {($fall - $rise) * 1e9}]
    }
}

bench::burst_figures second_gates second $enable $stop 1e-6
