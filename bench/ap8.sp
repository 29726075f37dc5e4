ap8: allpass stage driven at q with 500 mV and 8 MHz, i loaded as in the loop
.include $ROOT/ip/icfoa_n.spice
.include $ROOT/ip/servo.spice
.include $ROOT/ip/pinbuf.spice
xdut q i z1 vc vcm ib1 vdda 0 0 vdda 0 vdda 0 allpass

* i's loads: the integrator's input with r2a and r2b, a pin buffer into 2 pF, the rectifier's gate
xin i x2 vcm w2 vcm ib2 vdda 0 vdda 0 icfoa_n
xr2a i vc x2 0 sg13_hv_nmos w=0.8u l=3u
xr2b i vg x2 0 sg13_hv_nmos w=0.9u l=3u
cw2 w2 0 0.2p
xbuf i outi ib3 vdda 0 vdda 0 pinbuf
cpin outi 0 2p
crect i 0 20f

* the servo holds z1, and so the mean of i, at vcm
xservo i vcm z1 ib8 vdda vdda 0 servo

* q from the integrator's output impedance
vq qs 0 dc 0.8 ac 1 sin(0.8 0.5 8e6 0 0 0)
rq qs q 100

vdda vdda 0 {vdd}
vvcm vcms 0 0.8
rvcm vcms vcm 1k
vvc vcs 0 2.3
rvc vcs vc 10k
vvg vg 0 2.3
ib1 vdda ib1 10u
ib2 vdda ib2 10u
ib3 vdda ib3 10u
ib8 vdda ib8 10u

.option method=gear reltol=1e-4
.control
set num_threads=1

* vc where the stage turns q by 90 degrees at 8 MHz, t1 = 1 / w
set vc_found = 0
set vc_before = 0
set phase_before = 0
foreach vc_now 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0
  alter vvc = $vc_now
  alter vvg = $vc_now
  ac lin 1 8e6 8e6
  let phase = 180 / pi * cph(v(i) / v(q))
  let crossed = ($phase_before lt 90) and (phase ge 90) and ($vc_before gt 0)
  if crossed
    let vc_at = $vc_before + (90 - $phase_before) * ($vc_now - $vc_before) / (phase - $phase_before)
    set vc_found = "$&vc_at"
  end
  set vc_before = $vc_now
  set phase_before = "$&phase"
end
if $vc_found = 0
  echo "error: the allpass phase at 8 MHz does not cross 90 degrees for vc from 1.8 V to 3.0 V"
  quit 1
end
alter vvc = $vc_found
alter vvg = $vc_found

save v(i) v(q)
tran 0.5n 3u
meas tran i_pp pp v(i) from=2u to=3u
meas tran q_pp pp v(q) from=2u to=3u
meas tran i_mean avg v(i) from=2u to=3u
let amp_i = 1e3 * i_pp / 2
let amp_q = 1e3 * q_pp / 2
let mean_i = 1e3 * i_mean
echo "vc_v = $vc_found"
echo "amp_i_mv = $&amp_i"
echo "amp_q_mv = $&amp_q"
echo "i_mean_mv = $&mean_i"
.endc
.end
