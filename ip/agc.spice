.subckt agc vsum vrep vc vcm vref kick kickb rng rngb ibias ena enab vdda vssa vg vqpre servoen

* bias
xmb0 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u         $ 10 uA reference
xmb1 pb ibias vssa vssa sg13_hv_nmos w=4u l=2u
xmb2 pb pb vdda vdda sg13_hv_pmos w=12u l=2u
xmb3 pb ena vdda vdda sg13_hv_pmos w=0.5u l=0.5u          $ off when powered down
xoffg vg enab vssa vssa sg13_hv_nmos w=0.5u l=2u          $ long, its leakage would bias the 0.2 uS error pair
xofff vf enab vssa vssa sg13_hv_nmos w=0.5u l=2u

* taps at a fifth of the sum and the replica
* equal loads on both, so the loading does not move the amplitude
xdsum1 vsum sumtap vssa rhigh w=0.5u l=736u               $ 2 MOhm
xdsum2 sumtap vssa vssa rhigh w=0.5u l=177.4u             $ 3% under the replica's tap, centres i and q about 500 mV
xdrep1 vrep reptap vssa rhigh w=0.5u l=736u
xdrep2 reptap vssa vssa rhigh w=0.5u l=184u

* error ota, degenerated pair, linear past +/-100% of amplitude error
xm1 sa pb vdda vdda sg13_hv_pmos w=1.2u l=2u              $ 1 uA tails
xm2 sb pb vdda vdda sg13_hv_pmos w=1.2u l=2u
xrs1 sa rs vssa rppd w=0.5u l=150u                        $ 0.16 MOhm in all
xrs2 rs sb vssa rppd w=0.5u l=150u
xm3 na reptap sa sa sg13_hv_pmos w=4u l=2u
xm4 nb sumtap sb sb sg13_hv_pmos w=4u l=2u
xm5 na na vssa vssa sg13_hv_nmos w=4u l=8u ng=4
xm6 nb nb vssa vssa sg13_hv_nmos w=4u l=8u ng=4
xm7 vg na vssa vssa sg13_hv_nmos w=1u l=8u                $ a quarter, 0.2 uS from the sum
xm8 pd nb vssa vssa sg13_hv_nmos w=1u l=8u
xm9 pd pd vdda vdda sg13_hv_pmos w=2u l=8u
xm10 vg pd vdda vdda sg13_hv_pmos w=2u l=8u

* loop filter, zero at 0.17 MHz and ripple pole at 1.2 MHz in the high range
* the low range's integrating capacitor moves its zero to 0.05 MHz, because the
* envelope there lags the gate by about half a period
xrz1 vg rz1 vssa rppd w=0.5u l=380u                       $ 0.8 MOhm in all
xrz2 rz1 rz2 vssa rppd w=0.5u l=380u
xrz3 rz2 rz3 vssa rppd w=0.5u l=380u
xrz4 rz3 vf vssa rppd w=0.5u l=380u
xcf vf vssa cap_cmim w=28.3u l=28.3u                      $ 1.2 pF
xcp vg vssa cap_cmim w=11.5u l=11.5u                      $ 0.2 pF
xcfa vf fa cap_cmim w=43.2u l=43.2u                       $ 4 pF in all
xs1 fa rng vssa vssa sg13_hv_nmos w=2u l=0.45u

* filter preset, the balance of r2b's gate in each range
* the high range balances near 2.3 V and lower at both ends, the low range in
* proportion to vc. gout is 3.35 vcm - 0.15 vc in the high range and 0.80 vc in
* the low range, each at or below the balance where the envelope grows fastest.
xkd1 vc kick dt vssa sg13_hv_nmos w=1u l=0.45u
xkd4 vc release dt vdda sg13_hv_pmos w=2u l=0.45u         $ passes vc up to 3.0 V, until kick has fallen
xrd1 dt taplow vssa rhigh w=0.5u l=447.8u                 $ 1.7 MOhm string, tap at 0.284 vc
xrd2 taplow vssa vssa rhigh w=0.5u l=177.2u
xst1 vcm rngb tap vssa sg13_hv_nmos w=1u l=0.45u
xst2 taplow rng tap vssa sg13_hv_nmos w=1u l=0.45u
xrg1 gout gfb vssa rhigh w=0.5u l=228.6u
xrg2 gfb vssa vssa rhigh w=0.5u l=103.9u                  $ left on at release, a switched divider drags gout down as kick falls
xrg3 dt gfb vssa rhigh w=0.5u l=1524u                     $ takes 0.15 vc off the high range's preset
xcgf gout gfb cap_cmim w=3.2u l=3.2u                      $ 15 fF, flattens the divider against the pair's gate

* preset amplifier, pmos pair for taps near vcm
* kickb rises before kick falls, so the amplifiers are switched by a local
* inverter of kick and keep driving vg and vf until the pass gates are open
xrl1 release kick vssa vssa sg13_hv_nmos w=1u l=0.45u
xrl2 release kick vdda vdda sg13_hv_pmos w=2u l=0.4u
xm11 t1s pb vdda vdda sg13_hv_pmos w=24u l=2u             $ 20 uA tail
xm12 t1s release tp vdda sg13_hv_pmos w=4u l=0.45u        $ preset amplifiers draw current only during kick
xm15 ga gfb tp tp sg13_hv_pmos w=8u l=1u
xm16 gb tap tp tp sg13_hv_pmos w=8u l=1u
xm17 ga ga vssa vssa sg13_hv_nmos w=4u l=1u
xm18 gb ga vssa vssa sg13_hv_nmos w=4u l=1u
xm13 gb release vssa vssa sg13_hv_nmos w=1u l=0.45u       $ holds the output device off outside kick
xm14 t2s pb vdda vdda sg13_hv_pmos w=160u l=2u ng=4       $ 0.13 mA pull-up, charges the low range's 4 pF in the kick
xm20 t2s release gout vdda sg13_hv_pmos w=8u l=0.45u
xm19 gout gb vssa vssa sg13_hv_nmos w=16u l=0.5u ng=2
xcg gb gout cap_cmim w=18.3u l=18.3u                      $ 0.5 pF, the output pole sits on the filter capacitors
xkg1 gout kick vf vssa sg13_hv_nmos w=8u l=0.45u
xkg2 gout release vf vdda sg13_hv_pmos w=8u l=0.45u        $ an nmos alone stops near 2.2 V
xkg3 gout kick vg vssa sg13_hv_nmos w=8u l=0.45u          $ vg too, it supplies the charge of r2b's gate at release
xkg4 gout release vg vdda sg13_hv_pmos w=8u l=0.45u
xkc release vg cap_cmim w=1.5u l=1.5u                     $ 3.4 fF, returns the charge of the gates that open as kick falls

* q preset, vcm + 0.85 vref through a gain of 1.85
* the shorted state lies inside the final circle, so q starts above vref/sqrt(2)
xkd2 vcm kick qa vssa sg13_hv_nmos w=1u l=0.45u
xkd3 vref kick qb vssa sg13_hv_nmos w=1u l=0.45u
xrq1 qa qin vssa rhigh w=0.5u l=314u                      $ weighs vcm and vref 1 to 0.85
xrq2 qb qin vssa rhigh w=0.5u l=369u
xm21 tqs pb vdda vdda sg13_hv_pmos w=96u l=2u ng=4        $ single-stage ota, 80 uA slews 8 pF of c3 in 0.1 us
xm22 tqs release tq vdda sg13_hv_pmos w=8u l=0.45u
xm23 qc qin tq tq sg13_hv_pmos w=16u l=1u ng=2
xm24 vqpre qfb tq tq sg13_hv_pmos w=16u l=1u ng=2
xm25 qc qc vssa vssa sg13_hv_nmos w=8u l=1u
xm26 vqpre qc vssa vssa sg13_hv_nmos w=8u l=1u
xrf1 vqpre qfb vssa rhigh w=0.5u l=170u                   $ 0.85 to 1 feedback
xrf2 qfb vssa vssa rhigh w=0.5u l=200u

* servo enable, low during kick so that the servo's filter restarts from vcm
xse1 servoenb ena vdda vdda sg13_hv_pmos w=1u l=0.4u
xse2 servoenb kickb vdda vdda sg13_hv_pmos w=1u l=0.4u
xse3 servoenb ena servomid vssa sg13_hv_nmos w=1u l=0.45u
xse4 servomid kickb vssa vssa sg13_hv_nmos w=1u l=0.45u
xse5 servoen servoenb vssa vssa sg13_hv_nmos w=1u l=0.45u
xse6 servoen servoenb vdda vdda sg13_hv_pmos w=2u l=0.4u
.ends
