stab: closed-loop responses of both icfoas in the loop's connection, vc at both ends and r2b's gate at both extremes, and the loop's 8 mhz point
.include $ROOT/ip/icfoa_p.spice

* allpass icfoa with r1 and c1 from q, z1 held for the operating point
xap y1 x1 z1 i vcm ib1 vdda 0 vdda 0 icfoa_p
xr1 y1 vc x1 0 sg13_hv_nmos w=0.9u l=3u
xc1 y1 q cap_cmim w=36.5u l=36.5u
xc2 z1 q cap_cmim w=20.3u l=20.3u
vz1 z1 0 dc 0.8 ac 0
cy1 y1 0 15f
cx1 x1 0 10f

* integrator icfoa fed by i, with r2a, the high range's r2c and r2b, z2 held
vmy i y2 0
xin y2 x2 z2 q vcm ib2 vdda 0 vdda 0 icfoa_n
xr2a y2 vc x2 0 sg13_hv_nmos w=0.6u l=3u
xr2c y2 vc x2 0 sg13_hv_nmos w=0.6u l=6u
xr2b y2 vg x2 0 sg13_hv_nmos w=0.9u l=3u
vz2 z2 0 dc 0.8 ac 0
cx2 x2 0 10f

* pin buffers and wires on i and q
xbi i outi ib3 vdda 0 vdda 0 pinbuf
xbq q outq ib4 vdda 0 vdda 0 pinbuf
cli outi 0 2.05p
clq outq 0 2.05p
ci i 0 50f
cq q 0 70f
iq 0 q dc 0 ac 0

* supply and references
vdda vdda 0 {vdd}
vcm vcm 0 0.8
ib1 vdda ib1 10u
ib2 vdda ib2 10u
ib3 vdda ib3 10u
ib4 vdda ib4 10u
vc vc 0 3.0
vg vg 0 1.4
vgtop vgtop 0 {vdd-0.4}

.option method=gear reltol=1e-4

.control
set num_threads=1
setplot const
let worst_peak = 0
let worst_xy8 = 0
let worst_xy2 = 0
let worst_zout = 0
let worst_sum = 0
let worst_ratio = 0
op
let gate_top = v(vgtop)
set gtop = "$&gate_top"
destroy all
setplot const

* the last case is where run8 settles at 8 mhz (vc 2.34 v, r2b's gate 2.31 v at tt)
compose vcs values 1.85 1.85 3.0 3.0 2.35
compose vgs values 1.4 $gtop 1.4 $gtop 2.3
let loop_xy8 = 0
foreach k 0 1 2 3 4
    let vcnow = vcs[$k]
    let vgnow = vgs[$k]
    set vcval = "$&vcnow"
    set vgval = "$&vgnow"
    alter vc dc = $vcval
    alter vg dc = $vgval

    * integrator icfoa over the swing, y2 driven through the allpass buffer
    dc vz1 0.3 1.3 0.05
    let sumerr = 1e3 * abs(v(x2) + v(y2) - 1.6)
    let big = abs(i(vmy)) gt 10u
    let ratio = 100 * big * abs(i(vz2) / (i(vmy) + 1e-12) - 1)
    let e_sum = vecmax(sumerr)
    let e_ratio = vecmax(ratio)
    set e_sum = "$&e_sum"
    set e_ratio = "$&e_ratio"
    destroy all

    * q driven through the integrator buffer
    alter vz2 ac = 1
    ac dec 50 1e5 2e9
    let hp = v(x1) / v(y1)
    let p_xy_p = vecmax(db(hp) - db(hp[0]))
    let hw = v(q) / v(z2)
    let p_zw_n = vecmax(db(hw) - db(hw[0]))
    set p_xy_p = "$&p_xy_p"
    set p_zw_n = "$&p_zw_n"
    destroy all
    ac lin 7 2e6 8e6
    let ep = 100 * mag(1 + v(x1) / v(y1))
    let e2_p = ep[0]
    let e8_p = ep[6]
    set e2_p = "$&e2_p"
    set e8_p = "$&e8_p"
    destroy all
    alter vz2 ac = 0

    * i driven through the allpass buffer
    alter vz1 ac = 1
    ac dec 50 1e5 2e9
    let hn = v(x2) / v(y2)
    let p_xy_n = vecmax(db(hn) - db(hn[0]))
    let hw = v(i) / v(z1)
    let p_zw_p = vecmax(db(hw) - db(hw[0]))
    set p_xy_n = "$&p_xy_n"
    set p_zw_p = "$&p_zw_p"
    destroy all
    ac lin 7 2e6 8e6
    let en = 100 * mag(1 + v(x2) / v(y2))
    let e2_n = en[0]
    let e8_n = en[6]
    set e2_n = "$&e2_n"
    set e8_n = "$&e8_n"
    destroy all
    alter vz1 ac = 0

    * w2 output impedance
    alter iq ac = 1
    ac lin 7 2e6 8e6
    let zq = mag(v(q))
    let z8 = zq[6]
    set z8 = "$&z8"
    destroy all
    alter iq ac = 0

    setplot const
    echo "case vc $vcval vg $vgval: peak xy_p $p_xy_p xy_n $p_xy_n zw_p $p_zw_p zw_n $p_zw_n dB, err8 p $e8_p n $e8_n %, err2 p $e2_p n $e2_n %, zout $z8, sum $e_sum mV, iz/ix $e_ratio %"
    let worst_peak = max(worst_peak, max(max($p_xy_p, $p_xy_n), max($p_zw_p, $p_zw_n)))
    let worst_xy8 = max(worst_xy8, max($e8_p, $e8_n))
    let worst_xy2 = max(worst_xy2, max($e2_p, $e2_n))
    let worst_zout = max(worst_zout, $z8)
    let worst_sum = max(worst_sum, $e_sum)
    let worst_ratio = max(worst_ratio, $e_ratio)
    if $k = 4
      let loop_xy8 = max($e8_p, $e8_n)
    end
end

echo "icfoa_peak_db = $&worst_peak"
echo "xy_err_8mhz_pct = $&loop_xy8"
echo "xy_err_8mhz_worst_pct = $&worst_xy8"
echo "xy_err_2mhz_pct = $&worst_xy2"
echo "w2_zout_ohm = $&worst_zout"
echo "dc_sum_err_mv = $&worst_sum"
echo "iz_ix_err_pct = $&worst_ratio"
.endc
.end
