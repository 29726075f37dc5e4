.subckt agood vsum vhi vlo q vcm ibias ena enab vdda vssa agood qsign

* bias
xm1 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u
xm2 ibias enab vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xm3 pbias ibias vssa vssa sg13_hv_nmos w=0.8u l=2u      $ 2 ua
xm4 pbias pbias vdda vdda sg13_hv_pmos w=2u l=2u
xm5 pbias ena vdda vdda sg13_hv_pmos w=0.5u l=0.4u

* ripple filter, two sections
* the first is light on vsum, a 260 kohm node that the amplitude loop reads: a 0.94 pf
* section there put a pole near 0.6 mhz in that loop
xr1 vsum f1 vssa rppd w=0.5u l=1000u                    $ 500 k, poly with the smallest corner spread
xc1 f1 vssa cap_cmim w=11.2u l=11.2u                     $ 0.19 pf, with xc2 behind xr2 poles near 0.9 and 2.6 mhz
xr2 f1 vf vssa rppd w=0.5u l=800u                       $ 400 k
xc2 vf vssa cap_cmim w=12.5u l=12.5u

* low comparator: lc falls when vf rises above vlo
xm10 lt ibias vssa vssa sg13_hv_nmos w=1.2u l=2u         $ 3 ua
xm11 lx vf lt vssa sg13_hv_nmos w=4u l=1u
xm12 lo vlo lt vssa sg13_hv_nmos w=4u l=1u
xm13 lx lx vdda vdda sg13_hv_pmos w=2u l=2u
xm14 lo lx vdda vdda sg13_hv_pmos w=2u l=2u
xm15 lx lx lsx vdda sg13_hv_pmos w=0.15u l=2u            $ hysteresis, about 8 mv each way
xm16 lsx lok vdda vdda sg13_hv_pmos w=1u l=0.4u
xm17 lo lx lso vdda sg13_hv_pmos w=0.15u l=2u
xm18 lso lc vdda vdda sg13_hv_pmos w=1u l=0.4u
xm19 lc lo vdda vdda sg13_hv_pmos w=2u l=0.5u
xm20 lc ibias vssa vssa sg13_hv_nmos w=0.8u l=2u         $ 2 ua
xm21 lc ena vdda vdda sg13_hv_pmos w=0.5u l=0.4u
xm22 lok lc vssa vssa sg13_hv_nmos w=1u l=0.45u
xm23 lok lc vdda vdda sg13_hv_pmos w=2u l=0.4u

* high comparator: hc falls when vf drops below vhi
xm30 ht ibias vssa vssa sg13_hv_nmos w=1.2u l=2u         $ 3 ua
xm31 hx vhi ht vssa sg13_hv_nmos w=4u l=1u
xm32 ho vf ht vssa sg13_hv_nmos w=4u l=1u
xm33 hx hx vdda vdda sg13_hv_pmos w=2u l=2u
xm34 ho hx vdda vdda sg13_hv_pmos w=2u l=2u
xm35 hx hx hsx vdda sg13_hv_pmos w=0.15u l=2u
xm36 hsx hok vdda vdda sg13_hv_pmos w=1u l=0.4u
xm37 ho hx hso vdda sg13_hv_pmos w=0.15u l=2u
xm38 hso hc vdda vdda sg13_hv_pmos w=1u l=0.4u
xm39 hc ho vdda vdda sg13_hv_pmos w=2u l=0.5u
xm40 hc ibias vssa vssa sg13_hv_nmos w=0.8u l=2u         $ 2 ua
xm41 hc ena vdda vdda sg13_hv_pmos w=0.5u l=0.4u
xm42 hok hc vssa vssa sg13_hv_nmos w=1u l=0.45u
xm43 hok hc vdda vdda sg13_hv_pmos w=2u l=0.4u

* agood = lok and hok and ena
xm44 an lok a1 vssa sg13_hv_nmos w=2u l=0.45u
xm45 a1 hok a2 vssa sg13_hv_nmos w=2u l=0.45u
xm46 a2 ena vssa vssa sg13_hv_nmos w=2u l=0.45u
xm47 an lok vdda vdda sg13_hv_pmos w=1u l=0.4u
xm48 an hok vdda vdda sg13_hv_pmos w=1u l=0.4u
xm49 an ena vdda vdda sg13_hv_pmos w=1u l=0.4u
xm50 agood an vssa vssa sg13_hv_nmos w=2u l=0.45u
xm51 agood an vdda vdda sg13_hv_pmos w=4u l=0.4u

* sign comparator: pmos pair for q down to 0.3 v, qc falls when q rises above vcm
xm60 qt pbias vdda vdda sg13_hv_pmos w=6u l=2u           $ 6 ua
xm61 qx q qt qt sg13_hv_pmos w=8u l=1u
xm62 qo vcm qt qt sg13_hv_pmos w=8u l=1u
xm63 qx qx vssa vssa sg13_hv_nmos w=2u l=2u
xm64 qo qx vssa vssa sg13_hv_nmos w=2u l=2u
xm65 qx qx qsx vssa sg13_hv_nmos w=0.15u l=5u            $ hysteresis, about 5 mv each way
xm66 qsx qok vssa vssa sg13_hv_nmos w=1u l=0.45u
xm67 qo qx qso vssa sg13_hv_nmos w=0.15u l=5u
xm68 qso qc vssa vssa sg13_hv_nmos w=1u l=0.45u
xm69 qc qo vssa vssa sg13_hv_nmos w=2u l=0.5u
xm70 qc pbias vdda vdda sg13_hv_pmos w=3u l=2u           $ 3 ua
xm71 qc enab vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xm72 qok qc vssa vssa sg13_hv_nmos w=0.5u l=0.45u       $ small, slow qc edges cost crowbar current
xm73 qok qc vdda vdda sg13_hv_pmos w=1u l=0.4u

* qsign = qok and ena
xm74 qn qok q1 vssa sg13_hv_nmos w=2u l=0.45u
xm75 q1 ena vssa vssa sg13_hv_nmos w=2u l=0.45u
xm76 qn qok vdda vdda sg13_hv_pmos w=1u l=0.4u
xm77 qn ena vdda vdda sg13_hv_pmos w=1u l=0.4u
xm78 qsign qn vssa vssa sg13_hv_nmos w=2u l=0.45u
xm79 qsign qn vdda vdda sg13_hv_pmos w=4u l=0.4u

* wire estimates on the latches, which also bound their regeneration for the simulator
cw1 lx vssa 3f
cw2 lo vssa 3f
cw3 lc vssa 3f
cw4 lok vssa 3f
cw5 lsx vssa 3f
cw6 lso vssa 3f
cw7 hx vssa 3f
cw8 ho vssa 3f
cw9 hc vssa 3f
cw10 hok vssa 3f
cw11 hsx vssa 3f
cw12 hso vssa 3f
cw13 an vssa 3f
cw14 qx vssa 3f
cw15 qo vssa 3f
cw16 qc vssa 3f
cw17 qok vssa 3f
cw18 qsx vssa 3f
cw19 qso vssa 3f
cw20 qn vssa 3f

.ends
