dcosim_demo: sequencer by co-simulation, enable and kick shifted to vdda

.include $ROOT/ip/seq_cosim.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock and controls at vddd through their driver impedance
vclk clksrc 0 pulse(0 {vddd} 10n 1n 1n 19n 40n)
rclk clksrc clk 200
ven ensrc 0 pwl(0 0 0.5u 0 0.501u {vddd} 3.2u {vddd} 3.201u 0)
ren ensrc en 200
vrst rstsrc 0 pwl(0 0 0.2u 0 0.201u {vddd})
rrst rstsrc rst_n 200
vrange range 0 {vddd}

* amplitude good from 1.5 us, qsign at 8 mhz
vagood agood 0 pwl(0 0 1.5u 0 1.501u {vddd})
vqsign qsign 0 pulse(0 {vddd} 3n 1n 1n 61.5n 125n)

xseq clk en rst_n agood qsign range ana_en kick range_q ready timeout vddd 0 seq_cosim
xup1 ana_en ena enab vddd vdda 0 lvlup
xup2 kick kick_a kickb_a vddd vdda 0 lvlup
cena ena 0 200f    $ wire
ckick kick_a 0 100f $ wire

.option method=gear reltol=1e-4
.save v(ena) v(enab) v(kick_a) v(ready) v(en) v(vdda) v(vddd) v(timeout)

.control
set num_threads=1
tran 0.5n 3.5u
let va = v(vdda)[0]
let ha = va/2
let hd = v(vddd)[0]/2
meas tran t_en when v(en)=$&hd rise=1
meas tran t_ena when v(ena)=$&ha rise=1
meas tran t_kick_on when v(kick_a)=$&ha rise=1
meas tran t_kick_off when v(kick_a)=$&ha fall=1
meas tran t_ready when v(ready)=$&hd rise=1
meas tran t_en_off when v(en)=$&hd fall=1
meas tran t_ena_off when v(ena)=$&ha fall=1
meas tran ena_high min v(ena) from=1u to=3.2u
meas tran enab_low max v(enab) from=1u to=3.2u
meas tran timeout_max max v(timeout) from=0 to=3.5u
let ena_ns = (t_ena-t_en)*1e9
let kick_ns = (t_kick_off-t_kick_on)*1e9
let kick_delay_ns = (t_kick_on-t_ena)*1e9
let ready_us = (t_ready-t_en)*1e6
let ena_off_ns = (t_ena_off-t_en_off)*1e9
let ena_swing_pct = 100*ena_high/va
echo "ena_ns = $&ena_ns"
echo "kick_delay_ns = $&kick_delay_ns"
echo "kick_ns = $&kick_ns"
echo "ready_us = $&ready_us"
echo "ena_off_ns = $&ena_off_ns"
echo "ena_swing_pct = $&ena_swing_pct"
.endc

.end
