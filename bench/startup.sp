startup: bias enable to every output current within 10% of final

xdut ena enab vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdda 0 bias
vdda vdda 0 {vdd}

* enable pair from the level shifter, 1 ns edges at 100 ns
vena enasrc 0 pwl(0 0 100n 0 101n {vdd})
rena enasrc ena 200
venab enabsrc 0 pwl(0 {vdd} 100n {vdd} 101n 0)
renab enabsrc enab 200

* receiving diodes with their wires
vm1 ib1 l1 0
xl1 l1 l1 0 0 sg13_hv_nmos w=2u l=2u
c1 ib1 0 50f
vm2 ib2 l2 0
xl2 l2 l2 0 0 sg13_hv_nmos w=2u l=2u
c2 ib2 0 50f
vm3 ib3 l3 0
xl3 l3 l3 0 0 sg13_hv_nmos w=2u l=2u
c3 ib3 0 50f
vm4 ib4 l4 0
xl4 l4 l4 0 0 sg13_hv_nmos w=2u l=2u
c4 ib4 0 50f
vm5 ib5 l5 0
xl5 l5 l5 0 0 sg13_hv_nmos w=2u l=2u
c5 ib5 0 50f
vm6 ib6 l6 0
xl6 l6 l6 0 0 sg13_hv_nmos w=2u l=2u
c6 ib6 0 50f
vm7 ib7 l7 0
xl7 l7 l7 0 0 sg13_hv_nmos w=2u l=2u
c7 ib7 0 50f
vm8 ib8 l8 0
xl8 l8 l8 0 0 sg13_hv_nmos w=2u l=2u
c8 ib8 0 50f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(ena) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8)
tran 0.1n 2.1u 0 0.2n

* enable edge at its 50% point
let vhalf = 0.5 * v(ena)[length(time) - 1]
let tena = vecmax((v(ena) lt vhalf) * time)

* last time outside the 10% band, slowest output
let last = length(time) - 1
let tsettle = 0
let k = 1
repeat 8
  let current = i(vm$&k)
  let final = current[last]
  if final < 5u
    echo "error: output ib$&k gives no current"
    quit 1
  end
  let outside = abs(current - final) gt (0.1 * final)
  let tout = vecmax(outside * time)
  if tout > tsettle
    let tsettle = tout
  end
  let k = k + 1
end
if tsettle <= tena
  echo "error: output currents flow before enable"
  quit 1
end

let bias_us = (tsettle - tena) * 1e6
echo "bias_us = $&bias_us"
.endc
.end
