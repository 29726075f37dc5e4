pd: supply current powered down, after a clock that stopped before enable fell, then with the clock running
.include $ROOT/ip/integrator.spice
* the sequencer as its routed standard cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/seq_gates.spice
.include $ROOT/ip/qosc.spice
xdut vdda 0 vddd vc vref en rstn range clk outi outq ready timeout qosc
vdda vdda 0 pwl(0 0 0.1u {vdd})
vddd vddd 0 pwl(0 0 0.1u {vddd})
vvc vcs 0 3.0
rvc vcs vc 10k
vvref vrefs 0 0.5
rvref vrefs vref 2k
vrst rsts 0 {vddd}
rrst rsts rstn 200
vrange ranges 0 {vddd}
rrange ranges range 200
vclka clks clkm pulse(0 {vddd} 0.15u 1n 1n 19n 40n 7)
vclkb clkm 0 pulse(0 {vddd} 6u 1n 1n 19n 40n)
rclk clks clk 200
ven ens 0 pwl(0 0 0.12u 0 0.121u {vddd} 0.45u {vddd} 0.451u 0)
ren ens en 200
cli outi 0 2p
clq outq 0 2p
* reltol 1e-4, no klu and a 1 ns step: other settings stopped with timestep too small on the
* standard cells as enable fell or at a clock edge, with and without the replica-clamp fault
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdda) i(vddd) v(xdut.ena)
tran 10n 8u 0 1n uic
meas tran ena_on max v(xdut.ena) from=0.3u to=0.45u
meas tran ia_stopped avg i(vdda) from=5.5u to=6u
meas tran id_stopped avg i(vddd) from=5.5u to=6u
meas tran ia_running avg i(vdda) from=7.5u to=8u
meas tran id_running avg i(vddd) from=7.5u to=8u
let stopped = -(ia_stopped + id_stopped) * 1e6
let running = -(ia_running + id_running) * 1e6
let idd = max(stopped, running)
echo "idd_ua = $&idd"
echo "clock_stopped_ua = $&stopped"
echo "clock_running_ua = $&running"
echo "ena_before_v = $&ena_on"
.endc
.end
