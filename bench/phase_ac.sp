phase_ac: open-loop phase from i to q through the integrator and both pin buffers at 8 MHz
.include $ROOT/ip/integrator.spice
xin i q vc vg vcm ib2 vdda 0 0 0 vdda 0 vcm vdda 0 integrator
xbi i outi ib3 vdda 0 vdda 0 pinbuf
xbq q outq ib4 vdda 0 vdda 0 pinbuf
ei i iac q vcm -1
vac iac vcm dc 0 ac 1
xcl1 q yl cap_cmim w=36.5u l=36.5u
xrl yl vc vcm 0 sg13_hv_nmos w=0.9u l=3u
xcl2 q zl cap_cmim w=20.3u l=20.3u
czl zl 0 0.25p
cli outi 0 2p
clq outq 0 2p
vdda vdda 0 {vdd}
vcm vcm 0 0.8
ib2 vdda ib2 10u
ib3 vdda ib3 10u
ib4 vdda ib4 10u
vc vc 0 2.13
vg vg 0 2.3
.option method=gear reltol=1e-4
.control
set num_threads=1
* newton's operating point fails on this deck, gmin and source stepping too, so the operating
* point is taken from a transient on purpose rather than by ngspice's fallback
optran 1 0 0 10n 4u 0
ac lin 1 8e6 8e6
let lag = 180/pi*(cph(v(outi)) - cph(v(outq)))
let err = real(lag) - 90
echo "iq_phase_deg = $&err"
.endc
.end
