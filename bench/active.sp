active: supply current running, high range, vc at its maximum
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/seq_cosim.spice
.include $ROOT/ip/qosc.spice
xdut vdda 0 vddd vc vref en rstn range clk outi outq ready timeout qosc
vdda vdda 0 pwl(0 0 0.1u {vdd})
vddd vddd 0 pwl(0 0 0.1u {vddd})
vvc vcs 0 3.0
rvc vcs vc 10k
vvref vrefs 0 0.5
rvref vrefs vref 2k
ven ens 0 pwl(0 0 0.2u 0 0.201u {vddd})
ren ens en 200
vrst rsts 0 {vddd}
rrst rsts rstn 200
vrange ranges 0 {vddd}
rrange ranges range 200
vclk clks 0 pulse(0 {vddd} 0 1n 1n 19n 40n)
rclk clks clk 200
cli outi 0 2p
clq outq 0 2p
.option method=gear reltol=1e-3
.control
set num_threads=1
save i(vdda) i(vddd) v(outq)
tran 1n 4u uic
meas tran ia avg i(vdda) from=3u to=4u
meas tran id avg i(vddd) from=3u to=4u
meas tran qpp pp v(outq) from=3u to=4u
let idd = -(ia + id) * 1e3
echo "idd_ma = $&idd"
echo "outq_pp_v = $&qpp"
.endc
.end
