.subckt agc vsum vrep vhi vc vcm vref kick kickb rng rngb ibias ena enab vdda vssa vg vqpre servoen vcmb z1 kap g1

* bias
xmb0 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u         $ 10 uA reference
xmb1 pb ibias vssa vssa sg13_hv_nmos w=4u l=2u
xmb2 pb pb vdda vdda sg13_hv_pmos w=12u l=2u
xmb3 pb ena vdda vdda sg13_hv_pmos w=0.5u l=0.5u          $ off when powered down
xoffg vg enab vssa vssa sg13_hv_nmos w=0.5u l=2u          $ long, its leakage would bias the error pair
xofff vf enab vssa vssa sg13_hv_nmos w=0.5u l=2u

* error taps
* the sum's tap lies a tenth of the way from vrep to vsum, so the pair sits near
* 1.5 V and reads a tenth of the error. The reference tap lies 2.2% of the way
* from vrep to vhi (1.1 vrep), which sets the balance 2.2% above the replica and,
* with the sum string's own load, centres i and q about 500 mV.
xtsum1 vsum sumtap vssa rhigh w=0.5u l=662u               $ 1.8 MOhm
xtsum2 sumtap vrep vssa rhigh w=0.5u l=73.5u              $ 0.2 MOhm
xtrep1 vhi reptap vssa rhigh w=0.5u l=359.6u              $ 0.98 MOhm, across one replica unit
xtrep2 reptap vrep vssa rhigh w=0.5u l=8.1u

* error ota, nmos pair with split tails, linear past +/-100% of amplitude error
* 0.4 uS from the sum, sized at ff_hot, whose growth rate per volt of r2b's gate
* is about half of tt's: the loop crosses near 0.35 MHz there and 0.65 MHz at tt
xm1 sa ibias vssa vssa sg13_hv_nmos w=0.4u l=2u           $ 1 uA tails, ten times the start's largest output
xm2 sb ibias vssa vssa sg13_hv_nmos w=0.4u l=2u
xrs1 sa rs vssa rppd w=0.5u l=290u                        $ 0.3 MOhm in all
xrs2 rs sb vssa rppd w=0.5u l=290u
xm3 na reptap sa vssa sg13_hv_nmos w=2u l=2u
xm4 vg sumtap sb vssa sg13_hv_nmos w=2u l=2u
xm5 na na vdda vdda sg13_hv_pmos w=4u l=2u
xm6 vg na vdda vdda sg13_hv_pmos w=4u l=2u

* loop filter, zero at 0.17 MHz and ripple pole at 2 MHz in the high range
* both capacitors are four times larger in the low range, as c3 is
xrz1 vg rz1 vssa rppd w=0.5u l=380u                       $ 0.8 MOhm in all
xrz2 rz1 rz2 vssa rppd w=0.5u l=380u
xrz3 rz2 rz3 vssa rppd w=0.5u l=380u
xrz4 rz3 vf vssa rppd w=0.5u l=380u
xcf vf vssa cap_cmim w=28.3u l=28.3u                      $ 1.2 pF
xcp vg vssa cap_cmim w=8.2u l=8.2u                        $ 0.1 pF
xcfa vf fa cap_cmim w=49u l=49u                           $ 3.6 pF
xcpa vg pa cap_cmim w=14.1u l=14.1u                       $ 0.3 pF
xs1 fa rng vssa vssa sg13_hv_nmos w=2u l=0.45u
xs2 pa rng vssa vssa sg13_hv_nmos w=1u l=0.45u

* filter preset, the balance of r2b's gate in each range
* the high range balances near 2.3 V and lower at both ends, the low range in
* proportion to vc. gout is 3.31 vcm - 0.15 vc in the high range and 0.79 vc in
* the low range, each at or below the balance where the envelope grows fastest.
xkd1 vc pre dt vssa sg13_hv_nmos w=1u l=0.45u
xkd4 vc preb dt vdda sg13_hv_pmos w=2u l=0.45u            $ passes vc up to 3.0 V
xrd1 dt taplow vssa rhigh w=0.5u l=447.8u                 $ 1.7 MOhm string, tap at 0.284 vc
xrd2 taplow vssa vssa rhigh w=0.5u l=177.2u
xst1 vcm rngb tap vssa sg13_hv_nmos w=1u l=0.45u
xst2 taplow rng tap vssa sg13_hv_nmos w=1u l=0.45u
xrg1 gout gfb vssa rhigh w=0.5u l=228.6u
xrg2 gfb vssa vssa rhigh w=0.5u l=105.8u                  $ left on at release, a switched divider drags gout down as kick falls
xrg3 dt gfb vssa rhigh w=0.5u l=1524u                     $ takes 0.15 vc off the high range's preset
xcgf gout gfb cap_cmim w=3.2u l=3.2u                      $ 15 fF, flattens the divider against the pair's gate

* preset amplifier, pmos pair for taps near vcm
* kickb rises before kick falls, so the amplifiers are switched by a local
* inverter of kick and keep driving their nodes until the pass gates are open
xrl1 release kick vssa vssa sg13_hv_nmos w=1u l=0.45u
xrl2 release kick vdda vdda sg13_hv_pmos w=2u l=0.4u

* the filter's preset runs from enable until kick falls
* 160 ns of kick did not settle the low range's 4.8 pF at ss_cold. A latch set
* by kick and cleared while disabled ends the preset at release.
xlt1 done kickb vdda vdda sg13_hv_pmos w=2u l=0.4u        $ set by kick
xlt2 done enab vssa vssa sg13_hv_nmos w=1u l=0.45u        $ cleared while disabled
xlt3 doneb done vssa vssa sg13_hv_nmos w=0.5u l=2u        $ weak keeper
xlt4 doneb done vdda vdda sg13_hv_pmos w=0.5u l=2u
xlt5 done doneb vssa vssa sg13_hv_nmos w=0.5u l=4u
xlt6 done doneb vdda vdda sg13_hv_pmos w=0.5u l=4u
xpr1 preb ena vdda vdda sg13_hv_pmos w=1u l=0.4u          $ pre = ena and (kick or not done)
xpr2 preb doneb pr1 vdda sg13_hv_pmos w=2u l=0.4u
xpr3 pr1 kick vdda vdda sg13_hv_pmos w=2u l=0.4u
xpr4 preb ena pr2 vssa sg13_hv_nmos w=1u l=0.45u
xpr5 pr2 doneb vssa vssa sg13_hv_nmos w=1u l=0.45u
xpr6 pr2 kick vssa vssa sg13_hv_nmos w=1u l=0.45u
xpr7 pre preb vssa vssa sg13_hv_nmos w=1u l=0.45u
xpr8 pre preb vdda vdda sg13_hv_pmos w=2u l=0.4u

* r2b held off until kick, so the loop does not grow into clipping in the bias wait
xwt1 wait enab vssa vssa sg13_hv_nmos w=1u l=0.45u        $ wait = ena and not done, with no race against kick's fall
xwt2 wait done vssa vssa sg13_hv_nmos w=1u l=0.45u
xwt3 wait enab wt1 vdda sg13_hv_pmos w=2u l=0.4u
xwt4 wt1 done vdda vdda sg13_hv_pmos w=2u l=0.4u
xwt5 vg wait vssa vssa sg13_hv_nmos w=1u l=0.45u
xm11 t1s pb vdda vdda sg13_hv_pmos w=24u l=2u             $ 20 uA tail
xm12 t1s preb tp vdda sg13_hv_pmos w=4u l=0.45u           $ preset amplifiers draw current only before release
xm15 ga gfb tp tp sg13_hv_pmos w=8u l=1u
xm16 gb tap tp tp sg13_hv_pmos w=8u l=1u
xm17 ga ga vssa vssa sg13_hv_nmos w=4u l=1u
xm18 gb ga vssa vssa sg13_hv_nmos w=4u l=1u
xm13 gb preb vssa vssa sg13_hv_nmos w=1u l=0.45u          $ holds the output device off after release
xm14 t2s pb vdda vdda sg13_hv_pmos w=160u l=2u ng=4       $ 0.13 mA pull-up, charges the low range's 4.8 pF in the kick
xm20 t2s preb gout vdda sg13_hv_pmos w=8u l=0.45u
xm19 gout gb vssa vssa sg13_hv_nmos w=16u l=0.5u ng=2
xcg gb gout cap_cmim w=18.3u l=18.3u                      $ 0.5 pF, the output pole sits on the filter capacitors
xkg1 gout pre vf vssa sg13_hv_nmos w=8u l=0.45u
xkg2 gout preb vf vdda sg13_hv_pmos w=8u l=0.45u           $ an nmos alone stops near 2.2 V
xkg3 gout kick vg vssa sg13_hv_nmos w=8u l=0.45u          $ vg in kick only, it supplies the charge of r2b's gate at release
xkg4 gout release vg vdda sg13_hv_pmos w=8u l=0.45u
xkc preb vg cap_cmim w=1.5u l=1.5u                        $ 3.4 fF, returns the charge of the gates that open at release

* release point on the final circle
* kick leaves c1 uncharged with q at vcm + vref sin(phi) and i at vcm + vref cos(phi),
* where cot(phi) = (c2 + cy1 - cx1)/(c2 + cz1) holds the charge mode of c1 and c2 at
* zero. x1's capacitance counts with a minus sign because the z copy carries its
* current. With this revision's allpass phi is about 64 degrees in the high range
* and 51 degrees in the low range. Each preset amplifier has a gain of 1 + k from a
* tap at (vcm + k vref)/(1 + k), both switched by range.
xkd2 vcmb kick qa vssa sg13_hv_nmos w=1u l=0.45u
xkd3 vref kick qb vssa sg13_hv_nmos w=1u l=0.45u
xrq1 qa qin vssa rhigh w=0.5u l=73.5u                     $ 0.2 MOhm
xrq2 qbh qin vssa rhigh w=0.5u l=81.8u                    $ sin 64 degrees
xrq3 qbl qin vssa rhigh w=0.5u l=94.7u                    $ sin 51 degrees
xri1 qa iin vssa rhigh w=0.5u l=73.5u
xri2 ibh iin vssa rhigh w=0.5u l=167.9u                   $ cos 64 degrees
xri3 ibl iin vssa rhigh w=0.5u l=116.9u                   $ cos 51 degrees
xsq1 qb rngb qbh vssa sg13_hv_nmos w=1u l=0.45u
xsq2 qb rng qbl vssa sg13_hv_nmos w=1u l=0.45u
xsi1 qb rngb ibh vssa sg13_hv_nmos w=1u l=0.45u
xsi2 qb rng ibl vssa sg13_hv_nmos w=1u l=0.45u

* vcm buffer for the preset taps and the servo's preset
* vcm comes from a 90 kOhm source, and the servo's capacitors would pull it
* down by 0.5 V at the start of kick. A 1 uA tail stays on outside kick, so the
* tail node does not collapse and couple the pair's gate charge into vcm.
xm33 tbs pb vdda vdda sg13_hv_pmos w=48u l=2u ng=2        $ 40 uA, 20 ns into the low range's 9 pF
xm34 tbs release tb vdda sg13_hv_pmos w=8u l=0.45u
xm39 tb pb vdda vdda sg13_hv_pmos w=1.2u l=2u
xm35 bc vcm tb tb sg13_hv_pmos w=16u l=1u ng=2
xm36 vcmb vcmb tb tb sg13_hv_pmos w=16u l=1u ng=2
xm37 bc bc vssa vssa sg13_hv_nmos w=8u l=1u
xm38 vcmb bc vssa vssa sg13_hv_nmos w=8u l=1u

* q preset amplifier into z2
xm21 tqs pb vdda vdda sg13_hv_pmos w=96u l=2u ng=4        $ single-stage ota, 80 uA slews 8 pF of c3 in 0.1 us
xm22 tqs release tq vdda sg13_hv_pmos w=8u l=0.45u
xm23 qc qin tq tq sg13_hv_pmos w=16u l=1u ng=2
xm24 vqpre qfb tq tq sg13_hv_pmos w=16u l=1u ng=2
xm25 qc qc vssa vssa sg13_hv_nmos w=8u l=1u
xm26 vqpre qc vssa vssa sg13_hv_nmos w=8u l=1u
xrf1 vqpre qfb vssa rhigh w=0.5u l=55u                    $ 10% over, for the ota's own gain and the buffer's offset
xrf2 qfb qgh vssa rhigh w=0.5u l=55.6u
xrf3 qfb qgl vssa rhigh w=0.5u l=64.4u
xsq3 qgh rngb vssa vssa sg13_hv_nmos w=1u l=0.45u
xsq4 qgl rng vssa vssa sg13_hv_nmos w=1u l=0.45u

* i preset amplifier into z1, a copy
xm27 tis pb vdda vdda sg13_hv_pmos w=96u l=2u ng=4
xm28 tis release ti vdda sg13_hv_pmos w=8u l=0.45u
xm29 ic iin ti ti sg13_hv_pmos w=16u l=1u ng=2
xm30 vipre ifb ti ti sg13_hv_pmos w=16u l=1u ng=2
xm31 ic ic vssa vssa sg13_hv_nmos w=8u l=1u
xm32 vipre ic vssa vssa sg13_hv_nmos w=8u l=1u
xrf4 vipre ifb vssa rhigh w=0.5u l=54.2u                  $ low, the feedback node's pole sits above the ota's
xrf5 ifb igh vssa rhigh w=0.5u l=114.2u
xrf6 ifb igl vssa rhigh w=0.5u l=79.5u
xsi3 igh rngb vssa vssa sg13_hv_nmos w=1u l=0.45u
xsi4 igl rng vssa vssa sg13_hv_nmos w=1u l=0.45u

* kick phases
* the allpass's own switches short c1 and c2 for the first 60 ns of kick, then
* z1 is driven to the i preset for the rest, while q stays on its preset and y1
* follows q on c1. The split comes from an rc delay of kick, about 40 to 100 ns over
* the corners.
xdl1 kick kd0 vssa rhigh w=0.5u l=103u                    $ 0.28 MOhm
xdl2 kd0 vssa cap_cmim w=13.2u l=13.2u                    $ 0.26 pF
xdl3 kdb kd0 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xdl4 kdb kd0 vdda vdda sg13_hv_pmos w=1u l=0.4u
xdl5 kdl kdb vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xdl6 kdl kdb vdda vdda sg13_hv_pmos w=1u l=0.4u
xka1 ka1 kickb vdda vdda sg13_hv_pmos w=4u l=0.4u         $ kap = kick and not kdl
xka2 kap kdl ka1 vdda sg13_hv_pmos w=4u l=0.4u
xka3 kap kickb vssa vssa sg13_hv_nmos w=1u l=0.45u
xka4 kap kdl vssa vssa sg13_hv_nmos w=1u l=0.45u
xkz1 kz1 kickb vdda vdda sg13_hv_pmos w=2u l=0.4u         $ zon = kick and kdl
xkz2 zon kdb kz1 vdda sg13_hv_pmos w=2u l=0.4u
xkz3 zon kickb vssa vssa sg13_hv_nmos w=1u l=0.45u
xkz4 zon kdb vssa vssa sg13_hv_nmos w=1u l=0.45u
xkz5 vipre zon z1 vssa sg13_hv_nmos w=2u l=0.45u          $ small, every 10 fF on z1 moves the i/q balance by 1.5%

* r1 held off during kick
xg1 vc kickb g1 vssa sg13_hv_nmos w=1u l=0.45u
xg2 vc kick g1 vdda sg13_hv_pmos w=1u l=0.45u
xg3 g1 kick vssa vssa sg13_hv_nmos w=0.5u l=20u           $ weak, the pass gates turn on before it turns off

* servo enable, low during kick so that the servo restarts from its preset
xse1 servoenb ena vdda vdda sg13_hv_pmos w=1u l=0.4u
xse2 servoenb kickb vdda vdda sg13_hv_pmos w=1u l=0.4u
xse3 servoenb ena servomid vssa sg13_hv_nmos w=1u l=0.45u
xse4 servomid kickb vssa vssa sg13_hv_nmos w=1u l=0.45u
xse5 servoen servoenb vssa vssa sg13_hv_nmos w=1u l=0.45u
xse6 servoen servoenb vdda vdda sg13_hv_pmos w=2u l=0.4u
.ends
