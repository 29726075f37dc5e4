rect: amplitude at which the rectified sum of i and q equals the 4/pi replica of vref, 8 MHz
.param amp=0.45
xdut i q vcm vref ib5 vdda 0 vsum vrep vhi vlo vdda 0 rectifier
xgood vsum vhi vlo q vcm ib7 vdda 0 vdda 0 agood qsign agood
cagc vsum 0 50f
cagcr vrep 0 50f

vi is 0 sin(0.8 {amp} 8e6 0 0 0)
ri is i 100
vq qs 0 sin(0.8 {amp} 8e6 0 0 -90)
rq qs q 100
vvcm vcms 0 0.8
rvcm vcms vcm 1k
vvref vrefs 0 0.5
rvref vrefs vref 2k
vdda vdda 0 pwl(0 0 0.1u {vdd})
ib5 vdda ib5 10u
ib7 vdda ib7 10u

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(vsum) v(vrep)
tran 1n 4u uic
meas tran sum_low avg v(vsum) from=3u to=4u
meas tran rep_low avg v(vrep) from=3u to=4u
set sum_low = "$&sum_low"
set rep_low = "$&rep_low"
alterparam amp=0.55
reset
tran 1n 4u uic
meas tran sum_high avg v(vsum) from=3u to=4u
meas tran rep_high avg v(vrep) from=3u to=4u
let rep = ($rep_low + rep_high) / 2
let gain = (sum_high - $sum_low) / 0.1
if gain <= 0
  echo "error: the rectified sum does not grow with amplitude"
  quit 1
end
let amp_mv = 1e3 * (0.45 + (rep - $sum_low) / gain)
echo "amp_mv = $&amp_mv"
echo "sum_gain_v_per_v = $&gain"
.endc
.end
