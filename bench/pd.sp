pd: supply current powered down, clock running, and after a clock that stopped before enable fell
.include $ROOT/ip/allpass.spice
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/seq_cosim.spice
.include $ROOT/ip/qosc.spice
xa vdda 0 vddd vc vref 0 rstn range clk outia outqa readya timeouta qosc
xb vddab 0 vdddb vc vref enb rstn range clkb outib outqb readyb timeoutb qosc
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddab vddab 0 {vdd}
vdddb vdddb 0 {vddd}
vvc vcs 0 3.0
rvc vcs vc 10k
vvref vrefs 0 0.5
rvref vrefs vref 2k
vrst rsts 0 {vddd}
rrst rsts rstn 200
vrange ranges 0 {vddd}
rrange ranges range 200
vclk clks 0 pulse(0 {vddd} 0 1n 1n 19n 40n)
rclk clks clk 200
vclkb clkbs 0 pulse(0 {vddd} 0.1u 1n 1n 19n 40n 5)
rclkb clkbs clkb 200
venb enbs 0 pwl(0 0 0.05u 0 0.051u {vddd} 0.3u {vddd} 0.301u 0)
renb enbs enb 200
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdda) i(vddd) i(vddab) i(vdddb) v(xb.ena)
tran 1n 1.5u
meas tran ia avg i(vdda) from=1u to=1.5u
meas tran id avg i(vddd) from=1u to=1.5u
meas tran iab avg i(vddab) from=1u to=1.5u
meas tran idb avg i(vdddb) from=1u to=1.5u
meas tran enab_max max v(xb.ena) from=0.1u to=0.3u
let clocked = -(ia + id) * 1e6
let stopped = -(iab + idb) * 1e6
let idd = max(clocked, stopped)
echo "idd_ua = $&idd"
echo "clock_running_ua = $&clocked"
echo "clock_stopped_ua = $&stopped"
echo "enabled_before_v = $&enab_max"
.endc
.end
