stab: closed-loop responses of both icfoas with their loop loads
.include $ROOT/ip/icfoa_p.spice
xp yp xp zp wp vcm ib1 vdda 0 vdda 0 icfoa_p
xr1 yp vc xp 0 sg13_hv_nmos w=0.9u l=3u
xc1 yp vq cap_cmim w=36.5u l=36.5u
vzp zp 0 dc 0.8 ac 0
cwp wp 0 0.3p
xn yn xn zn wn vcm ib2 vdda 0 vdda 0 icfoa_n
xr2a yn vc xn 0 sg13_hv_nmos w=0.68u l=3u
xr2b yn vg xn 0 sg13_hv_nmos w=0.9u l=3u
vyn yn 0 dc 0.8 ac 0
vzn zn 0 dc 0.8 ac 0
xcl1 wn yl cap_cmim w=36.5u l=36.5u
xrl yl vc vcm 0 sg13_hv_nmos w=0.9u l=3u
xcl2 wn zl cap_cmim w=20.3u l=20.3u
czl zl 0 0.25p
cwn wn 0 0.2p
iwn 0 wn dc 0 ac 0
vq vq 0 dc 0.8 ac 0
vdda vdda 0 {vdd}
vcm vcm 0 0.8
ib1 vdda ib1 10u
ib2 vdda ib2 10u
vc vc 0 2.2
vg vg 0 2.2
.option method=gear reltol=1e-4
.control
set num_threads=1
alter vq dc 0.8
dc vyn 0.3 1.3 0.05
let sumerr = 1e3*abs(v(xn)+v(yn)-1.6)
let ix = i(vyn)
let iz = i(vzn)
let big = abs(ix) gt 10u
let ratio = 100*big*abs(-iz/(ix+1e-12)-1)
let e_sum = vecmax(sumerr)
let e_ratio = vecmax(ratio)
echo "dc_sum_err_n_mv = $&e_sum"
echo "iz_ix_err_n_pct = $&e_ratio"
set d1 = "$&e_sum"
set d2 = "$&e_ratio"
alter vq ac 1
ac dec 50 1e5 2e9
let hp = v(xp)/v(yp)
let gp = db(hp)-db(hp[0])
meas ac peak_xp max gp
set p1 = "$&peak_xp"
let ep = 100*mag(1+hp)
meas ac err_xp find ep at=8e6
set e1 = "$&err_xp"
alter vq ac 0
alter vyn ac 1
ac dec 50 1e5 2e9
let hn = v(xn)/v(yn)
let gn = db(hn)-db(hn[0])
meas ac peak_xn max gn
set p2 = "$&peak_xn"
let en = 100*mag(1+hn)
meas ac err_xn find en at=8e6
set e2 = "$&err_xn"
alter vyn ac 0
alter vzp ac 1
ac dec 50 1e5 2e9
let hw = v(wp)/v(zp)
let gw = db(hw)-db(hw[0])
meas ac peak_wp max gw
set p3 = "$&peak_wp"
alter vzp ac 0
alter vzn ac 1
ac dec 50 1e5 2e9
let hwn = v(wn)/v(zn)
let gwn = db(hwn)-db(hwn[0])
meas ac peak_wn max gwn
set p4 = "$&peak_wn"
alter vzn ac 0
alter iwn ac 1
ac dec 50 1e5 2e9
let zw = mag(v(wn))
meas ac zout_w2 find zw at=8e6
let peak = max(max($p1, $p2), max($p3, $p4))
let xyerr = max($e1, $e2)
echo "icfoa_peak_db = $&peak"
echo "peak_y_to_x_p_db = $p1"
echo "peak_y_to_x_n_db = $p2"
echo "peak_z_to_w_p_db = $p3"
echo "peak_z_to_w_n_db = $p4"
echo "xy_err_8mhz_pct = $&xyerr"
echo "w2_zout_ohm = $&zout_w2"
echo "dc_sum_err_mv = $d1"
echo "iz_ix_err_pct = $d2"
.endc
.end
