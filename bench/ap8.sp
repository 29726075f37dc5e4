ap8: allpass stage driven at q with 500 mV and 8 MHz, i loaded as in the loop
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/icfoa_n.spice
.include $ROOT/ip/servo.spice
.include $ROOT/ip/pinbuf.spice
.param vcset=2.3
xdut q i z1 vc vcm ib1 vdda 0 0 vdda kick vdda 0 allpass

* i's loads: the loop's integrator with its output held at vcm on its own source, a pin
* buffer into 2 pF, the rectifier's gate
xint i q2 vc vg vcm ib2 vdda 0 0 0 vdda 0 vcm vdda 0 integrator
vz2 xint.z2 0 0.8
cq2 q2 0 0.2p
xbuf i outi ib3 vdda 0 vdda 0 pinbuf
cpin outi 0 2p
crect i 0 20f

* the servo holds z1, and so the mean of i, at vcm as it holds q's in the loop
xservo i vcm vcm z1 ib8 vdda srun acq 0 vdda 0 servo

* q from the integrator's output impedance; kick releases c1 and c2 at zero volts, as in the loop
vq qs 0 sin(0.8 0.5 8e6 0.6u 0 0)
rq qs q 100
vkick kick 0 pwl(0 0 0.05u {vdd} 0.25u {vdd} 0.251u 0)
* with q still at vcm the servo's offset hold then takes up z1's dc current, as in the bias wait,
* and the servo runs from 0.45 us; i's mean has settled within about 10 mV of vcm by 5.6 us
vacq acq 0 pwl(0 0 0.25u 0 0.251u {vdd} 0.45u {vdd} 0.451u 0)
vsrun srun 0 pwl(0 0 0.45u 0 0.451u {vdd})

vdda vdda 0 pwl(0 0 0.05u {vdd})
vvcm vcms 0 0.8
rvcm vcms vcm 1k
vvc vcs 0 {vcset}
rvc vcs vc 10k
vvg vg 0 {vcset}
ib1 vdda ib1 10u
ib2 vdda ib2 10u
ib3 vdda ib3 10u
ib8 vdda ib8 10u

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(i) v(q)

* vc where i leads q by 90 degrees at 8 MHz: the lead rises with vc, so illinois
* regula falsi on a bracket from 2.0 V to 3.0 V, eight runs at most
set vc_low = 2.0
set vc_high = 3.0
set lead_low = 0
set lead_high = 0
set vc_found = 0
set kept = 0
let run = 0
repeat 8
  if run = 0
    set vc_now = $vc_low
  end
  if run = 1
    set vc_now = $vc_high
  end
  if run > 1
    let guess = $vc_low + (90 - $lead_low) * ($vc_high - $vc_low) / ($lead_high - $lead_low)
    set vc_now = "$&guess"
  end
  alterparam vcset = $vc_now
  reset
  tran 0.5n 6.6u uic
  meas tran ti when v(i)=0.8 rise=1 td=5.6u
  let after = ti
  meas tran tq when v(q)=0.8 rise=1 td=$&after
  let lead = 360 * 8e6 * (tq - ti)
  echo "search: vc = $vc_now V, lead = $&lead deg"
  if run = 0
    set lead_low = "$&lead"
  end
  if run = 1
    set lead_high = "$&lead"
    if ($lead_low ge 90) or (lead le 90)
      echo "error: i does not reach a 90 degree lead over q between 2.0 V and 3.0 V"
      quit 1
    end
  end
  if run > 1
    if abs(lead - 90) lt 0.3
      set vc_found = $vc_now
      break
    end
    if lead lt 90
      set vc_low = $vc_now
      set lead_low = "$&lead"
      if $kept = 1
        let halved = 90 + ($lead_high - 90) / 2
        set lead_high = "$&halved"
      end
      set kept = 1
    else
      set vc_high = $vc_now
      set lead_high = "$&lead"
      if $kept = 2
        let halved = 90 - (90 - $lead_low) / 2
        set lead_low = "$&halved"
      end
      set kept = 2
    end
  end
  let run = run + 1
end
if $vc_found = 0
  echo "error: the vc search did not close within eight runs"
  quit 1
end

meas tran i_pp pp v(i) from=5.6u to=6.6u
meas tran q_pp pp v(q) from=5.6u to=6.6u
meas tran i_mean avg v(i) from=5.6u to=6.6u
let amp_i = 1e3 * i_pp / 2
let amp_q = 1e3 * q_pp / 2
let mean_i = 1e3 * i_mean
echo "vc_v = $vc_found"
echo "lead_deg = $&lead"
echo "amp_i_mv = $&amp_i"
echo "amp_q_mv = $&amp_q"
echo "i_mean_mv = $&mean_i"
.endc
.end
