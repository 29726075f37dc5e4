.subckt agc vsum vrep vlo vc vcm vref kick kickb rng rngb ibias ena enab vdda vssa vg vqpre servoen vcmb z1 kap g1
+ hold holdb acq rngap rngbap

* bias
xmb0 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u         $ 10 uA reference
xmb1 pb ibias vssa vssa sg13_hv_nmos w=4u l=2u
xmb2 pb pb vdda vdda sg13_hv_pmos w=6u l=1u               $ short, the preset tails on pb settle within the bias wait
xmb3 pb ena vdda vdda sg13_hv_pmos w=0.5u l=0.5u          $ off when powered down
xmbk pb enab cap_cmim w=14.1u l=14.1u                     $ 0.3 pF, the enable edge steps pb most of the way down
xoffg vg enab vssa vssa sg13_hv_nmos w=0.5u l=2u          $ long, its leakage would bias the error pair
xofff vf enab vssa vssa sg13_hv_nmos w=0.5u l=2u
xoffz z1 enab vssa vssa sg13_hv_nmos w=1u l=0.45u         $ c2 and the servo's preset nodes start from zero at every enable
xoffb vcmb enab vssa vssa sg13_hv_nmos w=1u l=0.45u

* error taps
* the sum's tap lies a tenth of the way from vrep to vsum, so the pair sits near
* 1.5 V and reads a tenth of the error. The reference tap lies 3.8% of the way
* from vrep to vlo (0.9 vrep), which, with the rectifier's and the sum string's own
* errors, centres i and q about 500 mV.
xtsum1 vsum sumtap vssa rhigh w=0.5u l=331u               $ 0.9 MOhm, low against the pair's gate
xtsum2 sumtap vrep vssa rhigh w=0.5u l=36.75u             $ 0.1 MOhm
xtrep1 vrep reptap vssa rhigh w=0.5u l=13.8u              $ 38 kOhm, across one replica unit with xtrep2
xtrep2 reptap vlo vssa rhigh w=0.5u l=353.9u

* error ota, five transistors with source degeneration
* about 0.45 uS from the sum, sized at ff_hot, where a release 150 mV under the balance
* must recover within 3 us. The sum reaches the pair about 0.13 us after the envelope,
* which sets the top of the loop's gain at tt and ss_cold.
* The pair reads a tenth of the error, so each device is sized for under 1 mV of offset.
* The mirror is short and degenerated: a long one put an 80 ns pole in the loop, which
* then rang for microseconds after a release off balance.
xm1 sa ibias vssa vssa sg13_hv_nmos w=0.8u l=2u           $ 2 uA, ten times the start's largest output
xrs1 sa s1 vssa rppd w=0.5u l=240u                        $ 0.25 MOhm between the sources
xrs2 sa s2 vssa rppd w=0.5u l=240u
xm3 na reptap s1 vssa sg13_hv_nmos w=10u l=5u             $ 50 um2
xm4 vg sumtap s2 vssa sg13_hv_nmos w=10u l=5u
xm5 na na m5s vdda sg13_hv_pmos w=4u l=4u                 $ pole near 10 MHz
xm6 vg na m6s vdda sg13_hv_pmos w=4u l=4u
xrm5 vdda m5s vssa rppd w=0.5u l=385u                     $ 200 kOhm, 0.2 V, so the devices' own mismatch hardly counts
xrm6 vdda m6s vssa rppd w=0.5u l=385u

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
* the high range balances near 2.4 V and lower at both ends, the low range in
* proportion to vc. gout is 3.41 vcm - 0.15 vc in the high range and 0.82 vc in
* the low range, each at or below the balance where the envelope grows fastest.
xkd1 vc pre dt vssa sg13_hv_nmos w=1u l=0.45u
xkd4 vc preb dt vdda sg13_hv_pmos w=2u l=0.45u            $ passes vc up to 3.0 V
xrd1 dt taplow vssa rhigh w=0.5u l=447.8u                 $ 1.7 MOhm string, tap at 0.284 vc
xrd2 taplow vssa vssa rhigh w=0.5u l=177.2u
xst1 vcm sth tap vssa sg13_hv_nmos w=1u l=0.45u           $ open after release, so the pair's kick stays off vcm
xst2 taplow stl tap vssa sg13_hv_nmos w=1u l=0.45u
xst3 sthb rngb st1 vssa sg13_hv_nmos w=1u l=0.45u         $ sth = pre and high range
xst4 st1 pre vssa vssa sg13_hv_nmos w=1u l=0.45u
xst5 sthb rngb vdda vdda sg13_hv_pmos w=1u l=0.4u
xst6 sthb pre vdda vdda sg13_hv_pmos w=1u l=0.4u
xst7 sth sthb vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xst8 sth sthb vdda vdda sg13_hv_pmos w=1u l=0.4u
xst9 stlb rng st2 vssa sg13_hv_nmos w=1u l=0.45u          $ stl = pre and low range
xst10 st2 pre vssa vssa sg13_hv_nmos w=1u l=0.45u
xst11 stlb rng vdda vdda sg13_hv_pmos w=1u l=0.4u
xst12 stlb pre vdda vdda sg13_hv_pmos w=1u l=0.4u
xst13 stl stlb vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xst14 stl stlb vdda vdda sg13_hv_pmos w=1u l=0.4u
xrg1 gout gfb vssa rhigh w=0.5u l=228.6u
xrg2 gfb vssa vssa rhigh w=0.5u l=101.1u                  $ left on at release, a switched divider drags gout down as kick falls
xrg3 dt gfb vssa rhigh w=0.5u l=1524u                     $ takes 0.15 vc off the high range's preset
xcgf gout gfb cap_cmim w=3.2u l=3.2u                      $ 15 fF, flattens the divider against the pair's gate

* preset amplifier, pmos pair for taps near vcm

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

* pre in steps of delay, for the order of release
* hold keeps q on its preset and r2a and r2c off, and the servo starts a step
* later. The amplifiers' tails drop about 20 ns after release, once their inputs
* have let go of vcm, since their gate charge kicks what they are tied to.
xpc1 p1b pre vssa vssa sg13_hv_nmos w=1u l=0.45u
xpc2 p1b pre vdda vdda sg13_hv_pmos w=2u l=0.4u
xpc3 hold p1b vssa vssa sg13_hv_nmos w=4u l=0.45u
xpc4 hold p1b vdda vdda sg13_hv_pmos w=8u l=0.4u
xpc5 holdb hold vssa vssa sg13_hv_nmos w=4u l=0.45u
xpc6 holdb hold vdda vdda sg13_hv_pmos w=8u l=0.4u
xpc7 p2 holdb vssa vssa sg13_hv_nmos w=1u l=0.45u
xpc8 p2 holdb vdda vdda sg13_hv_pmos w=2u l=0.4u
xpc9 p3b p2 vssa vssa sg13_hv_nmos w=1u l=0.45u
xpc10 p3b p2 vdda vdda sg13_hv_pmos w=2u l=0.4u
xpc11 p1b tr vssa rhigh w=0.5u l=73.5u                    $ 0.2 MOhm
xpc12 tr vssa cap_cmim w=9.3u l=9.3u                      $ 0.13 pF, 15 to 30 ns
xpc13 trb tr vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xpc14 trb tr vdda vdda sg13_hv_pmos w=1u l=0.4u
xpc15 tails trb vssa vssa sg13_hv_nmos w=2u l=0.45u       $ tails = pre delayed, inverted
xpc16 tails trb vdda vdda sg13_hv_pmos w=4u l=0.4u

* the bias wait, in which the servo takes up the z offset
xwt1 wait enab vssa vssa sg13_hv_nmos w=1u l=0.45u        $ wait = ena and not done, with no race against kick's fall
xwt2 wait done vssa vssa sg13_hv_nmos w=1u l=0.45u
xwt3 wait enab wt1 vdda sg13_hv_pmos w=2u l=0.4u
xwt4 wt1 done vdda vdda sg13_hv_pmos w=2u l=0.4u
xm11 t1s pb vdda vdda sg13_hv_pmos w=12u l=1u             $ 20 uA tail
xm12 t1s tails tp vdda sg13_hv_pmos w=4u l=0.45u           $ preset amplifiers draw current only before release
xm15 ga gfb tp tp sg13_hv_pmos w=16u l=2u               $ 32 um2, its offset reaches gout 3.3 times
xm16 gb tap tp tp sg13_hv_pmos w=16u l=2u
xm17 ga ga vssa vssa sg13_hv_nmos w=8u l=2u
xm18 gb ga vssa vssa sg13_hv_nmos w=8u l=2u
xm13 gb tails vssa vssa sg13_hv_nmos w=1u l=0.45u          $ holds the output device off after release
xm14 t2s pb vdda vdda sg13_hv_pmos w=80u l=1u ng=4       $ 0.13 mA pull-up, charges the low range's 4.8 pF in the kick
xm20 t2s tails gout vdda sg13_hv_pmos w=8u l=0.45u
xm19 gout gb vssa vssa sg13_hv_nmos w=16u l=0.5u ng=2
xcg gb gout cap_cmim w=18.3u l=18.3u                      $ 0.5 pF, the output pole sits on the filter capacitors
xkg1 gout pre vf vssa sg13_hv_nmos w=8u l=0.45u
xkg2 gout preb vf vdda sg13_hv_pmos w=8u l=0.45u           $ an nmos alone stops near 2.2 V
xkg3 gout hold vg vssa sg13_hv_nmos w=2u l=0.45u          $ small, its channel charge lands on vg at release
xkg4 gout holdb vg vdda sg13_hv_pmos w=2u l=0.45u
xkc holdb vg cap_cmim w=3u l=3u                           $ 13.5 fF, returns the charge that r2b's gate takes at release

* release point on the final circle
* kick leaves c1 uncharged with q at vcm + vref sin(phi) and i at vcm + vref cos(phi),
* where cot(phi) = (c2 + cy1 - cx1)/(c2 + cz1) holds the charge mode of c1 and c2 at
* zero. x1's capacitance counts with a minus sign because the z copy carries its
* current. With this revision's allpass phi is about 64 degrees in the high range
* and 51 degrees in the low range. Each preset amplifier has a gain of 1 + k from a
* tap at (vcm + k vref)/(1 + k), both switched by range.
xkd2 vcmb pre qa vssa sg13_hv_nmos w=1u l=0.45u
xkd3 vref pre qb vssa sg13_hv_nmos w=1u l=0.45u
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

* vcm buffer for the preset taps, the servo's preset and the offset hold
* vcm comes from a 90 kOhm source. The buffer's pair is small, since its gate charge
* kicks vcm when the tail drops at release, and a 1 uA tail stays on outside the
* preset, so the tail node does not collapse.
xm33 tbs pb vdda vdda sg13_hv_pmos w=6u l=1u              $ 10 uA, 0.9 pF of taps and holds in 0.1 us
xm34 tbs tails tb vdda sg13_hv_pmos w=4u l=0.45u
xm39 tb pb vdda vdda sg13_hv_pmos w=0.6u l=1u
xm35 bc vcm tb tb sg13_hv_pmos w=4u l=1u
xm36 vcmb vcmb tb tb sg13_hv_pmos w=4u l=1u
xm37 bc bc vssa vssa sg13_hv_nmos w=2u l=1u
xm38 vcmb bc vssa vssa sg13_hv_nmos w=2u l=1u

* q preset amplifier into z2
xm21 tqs pb vdda vdda sg13_hv_pmos w=48u l=1u ng=4        $ single-stage ota, 80 uA slews 8 pF of c3 in 0.1 us
xm22 tqs tails tq vdda sg13_hv_pmos w=8u l=0.45u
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
xm27 tis pb vdda vdda sg13_hv_pmos w=48u l=1u ng=4
xm28 tis tails ti vdda sg13_hv_pmos w=8u l=0.45u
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
* the allpass's own switches short c1 and c2 for about 60 ns of kick, then
* z1 is driven to the i preset for the rest, while q stays on its preset and y1
* follows q on c1. The split comes from an rc delay of kick, about 50 to 110 ns over
* the corners. The short one starts the shorts and reconnects the range units
* only once the servo's offset hold has let go of z1.
xde1 kick kd1r vssa rhigh w=0.5u l=36.8u                  $ 0.1 MOhm
xde2 kd1r vssa cap_cmim w=9.3u l=9.3u                     $ 0.13 pF, 10 to 20 ns
xde3 kd1b kd1r vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xde4 kd1b kd1r vdda vdda sg13_hv_pmos w=1u l=0.4u
xde5 kd1 kd1b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xde6 kd1 kd1b vdda vdda sg13_hv_pmos w=1u l=0.4u
xdl1 kick kd0 vssa rhigh w=0.5u l=132.4u                  $ 0.36 MOhm
xdl2 kd0 vssa cap_cmim w=13.2u l=13.2u                    $ 0.26 pF
xdl3 kdb kd0 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xdl4 kdb kd0 vdda vdda sg13_hv_pmos w=1u l=0.4u
xdl5 kdl kdb vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xdl6 kdl kdb vdda vdda sg13_hv_pmos w=1u l=0.4u
xka1 ka1 kd1b vdda vdda sg13_hv_pmos w=4u l=0.4u          $ kap = kd1 and not kdl
xka2 kap kdl ka1 vdda sg13_hv_pmos w=4u l=0.4u
xka3 kap kd1b vssa vssa sg13_hv_nmos w=1u l=0.45u
xka4 kap kdl vssa vssa sg13_hv_nmos w=1u l=0.45u
xkz1 kz1 kickb vdda vdda sg13_hv_pmos w=2u l=0.4u         $ zon = kick and kdl
xkz2 zon kdb kz1 vdda sg13_hv_pmos w=2u l=0.4u
xkz3 zon kickb vssa vssa sg13_hv_nmos w=1u l=0.45u
xkz4 zon kdb vssa vssa sg13_hv_nmos w=1u l=0.45u
xkz5 vipre zon z1 vssa sg13_hv_nmos w=2u l=0.45u          $ small, every 10 fF on z1 moves the i/q balance by 1.5%

* offset acquisition in the bias wait, with the range units held off
* the servo's hold follows z1 while wait is high, on c2 of the high range alone in
* either range. The units come back at kd1, after the hold has opened.
xaq1 waitn wait vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xaq2 waitn wait vdda vdda sg13_hv_pmos w=1u l=0.4u
xaq3 acq waitn vssa vssa sg13_hv_nmos w=1u l=0.45u        $ acq = wait, buffered
xaq4 acq waitn vdda vdda sg13_hv_pmos w=2u l=0.4u
xbh1 bh1 kick bh2 vssa sg13_hv_nmos w=1u l=0.45u          $ bh1 = not (kick and not kd1)
xbh2 bh2 kd1b vssa vssa sg13_hv_nmos w=1u l=0.45u
xbh3 bh1 kick vdda vdda sg13_hv_pmos w=1u l=0.4u
xbh4 bh1 kd1b vdda vdda sg13_hv_pmos w=1u l=0.4u
xbh5 bhold waitn bh3 vssa sg13_hv_nmos w=1u l=0.45u       $ bhold = wait or (kick and not kd1)
xbh6 bh3 bh1 vssa vssa sg13_hv_nmos w=1u l=0.45u
xbh7 bhold waitn vdda vdda sg13_hv_pmos w=1u l=0.4u
xbh8 bhold bh1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xbh9 rngap rngb vssa vssa sg13_hv_nmos w=2u l=0.45u       $ rngap = rng and not bhold
xbh10 rngap bhold vssa vssa sg13_hv_nmos w=2u l=0.45u
xbh11 rngap rngb bh4 vdda sg13_hv_pmos w=8u l=0.4u
xbh12 bh4 bhold vdda vdda sg13_hv_pmos w=8u l=0.4u
xbh13 rngbap rngap vssa vssa sg13_hv_nmos w=4u l=0.45u
xbh14 rngbap rngap vdda vdda sg13_hv_pmos w=8u l=0.4u

* r1 held off during kick
xg1 vc kickb g1 vssa sg13_hv_nmos w=1u l=0.45u
xg2 vc kick g1 vdda sg13_hv_pmos w=1u l=0.45u
xg3 g1 kick vssa vssa sg13_hv_nmos w=0.5u l=20u           $ weak, the pass gates turn on before it turns off

* servo enable, low until release so that the servo starts from its preset
xse1 servoenb ena vdda vdda sg13_hv_pmos w=1u l=0.4u
xse2 servoenb p3b vdda vdda sg13_hv_pmos w=1u l=0.4u
xse3 servoenb ena servomid vssa sg13_hv_nmos w=1u l=0.45u
xse4 servomid p3b vssa vssa sg13_hv_nmos w=1u l=0.45u
xse5 servoen servoenb vssa vssa sg13_hv_nmos w=1u l=0.45u
xse6 servoen servoenb vdda vdda sg13_hv_pmos w=2u l=0.4u
.ends
