.subckt agc vsum vrep vc vcm vref kick kickb rng rngb ibias vdda vssa vg vqpre

* bias
xmb0 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u         $ 10 uA reference
xmb1 pb ibias vssa vssa sg13_hv_nmos w=4u l=2u
xmb2 pb pb vdda vdda sg13_hv_pmos w=12u l=2u

* error ota, degenerated for 0.9 uS
xm1 s1 ibias vssa vssa sg13_hv_nmos w=0.4u l=8u           $ 0.25 uA tails cap the drive at 0.2 V on vg
xm2 s2 ibias vssa vssa sg13_hv_nmos w=0.4u l=8u
xrs s1 s2 vssa rhigh w=0.5u l=300u                        $ 1 MOhm, amplitude loop crossover near 1 MHz at 8 MHz
xm3 da vrep s1 vssa sg13_hv_nmos w=4u l=1u
xm4 vg vsum s2 vssa sg13_hv_nmos w=4u l=1u
xm5 da da vdda vdda sg13_hv_pmos w=2u l=2u
xm6 vg da vdda vdda sg13_hv_pmos w=2u l=2u

* loop filter, zero and ripple pole
xrz vg vf vssa rhigh w=0.5u l=244u                        $ 0.66 MOhm of body at 1360 Ohm a square, proportional path
xcf vf vssa cap_cmim w=32.7u l=32.7u                      $ 1.6 pF, integral zero at a quarter of the crossover
xcp vg vssa cap_cmim w=8.2u l=8.2u                        $ 0.1 pF, ripple pole at four times the crossover
xcpa vg pa cap_cmim w=14.1u l=14.1u                       $ low range quadruples the ripple pole, the integrator stays for speed
xs2 pa rng vssa vssa sg13_hv_nmos w=1u l=0.45u

* filter preset through a follower, 0.95 vc in the high range and 0.75 vc in the low range
xkd1 vc kick dt vssa sg13_hv_nmos w=1u l=0.45u
xkd4 vc kickb dt vdda sg13_hv_pmos w=2u l=0.45u            $ passes vc up to 3.0 V
xrd1 dt taphigh vssa rhigh w=0.5u l=31u                   $ 2 MOhm string, taps at 0.95 vc and 0.75 vc
xrd2 taphigh taplow vssa rhigh w=0.5u l=125u
xrd3 taplow vssa vssa rhigh w=0.5u l=469u
xst1 taphigh rng tap vdda sg13_hv_pmos w=1u l=0.45u      $ pmos selects, the taps sit at 1.5 V to 3.0 V
xst2 taplow rngb tap vdda sg13_hv_pmos w=1u l=0.45u
xm11 t1s pb vdda vdda sg13_hv_pmos w=48u l=2u ng=2        $ 40 uA, fast start of the follower
xm10 t1s kickb t1 vdda sg13_hv_pmos w=4u l=0.45u          $ preset amplifiers draw current only during kick
xm12 t1 t1 vssa vssa sg13_hv_nmos w=16u l=2u
xm13 tg t1 vssa vssa sg13_hv_nmos w=8u l=2u               $ 20 uA tail
xm14 ga gout tg vssa sg13_hv_nmos w=8u l=1u
xm15 gb tap tg vssa sg13_hv_nmos w=8u l=1u
xm16 ga ga vdda vdda sg13_hv_pmos w=8u l=1u
xm17 gb ga vdda vdda sg13_hv_pmos w=8u l=1u
xm18 gout gb vdda vdda sg13_hv_pmos w=40u l=0.5u ng=4     $ sources 0.3 mA into the filter during kick
xm19 gout t1 vssa vssa sg13_hv_nmos w=24u l=2u ng=2   $ 60 uA, discharges the filter from an earlier run
xcg gb gout cap_cmim w=10u l=10u
xkg2 gout kick vf vssa sg13_hv_nmos w=8u l=0.45u

* q preset, vcm + vref/sqrt(2) through a gain of 1.707
xkd2 vcm kick qa vssa sg13_hv_nmos w=1u l=0.45u
xkd3 vref kick qb vssa sg13_hv_nmos w=1u l=0.45u
xrq1 qa qin vssa rhigh w=0.5u l=283u                      $ 0.83 MOhm and 1.17 MOhm weigh vcm and vref 1 to 0.707
xrq2 qb qin vssa rhigh w=0.5u l=400u
xm21 tqs pb vdda vdda sg13_hv_pmos w=96u l=2u ng=4      $ single-stage ota, 80 uA slews 8 pF of c3 in 0.1 us
xm20 tqs kickb tq vdda sg13_hv_pmos w=8u l=0.45u
xm22 qc qin tq tq sg13_hv_pmos w=16u l=1u ng=2
xm23 vqpre qfb tq tq sg13_hv_pmos w=16u l=1u ng=2
xm24 qc qc vssa vssa sg13_hv_nmos w=8u l=1u
xm25 vqpre qc vssa vssa sg13_hv_nmos w=8u l=1u
xrf1 vqpre qfb vssa rhigh w=0.5u l=141u                   $ 0.707 to 1 feedback
xrf2 qfb vssa vssa rhigh w=0.5u l=200u
.ends
