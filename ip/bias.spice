.subckt bias ena enab vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdda vssa

* threshold-referenced core, 5 uA = vgs(xm1) / r1
* vgs and the rppd of r1 are both high at ss_cold and both low at ff_hot, so the
* current holds within 3.5% where a beta multiplier moves by -18% and +37%
xp1 pbias pbias vdda vdda sg13_hv_pmos w=2u l=2u            $ w/l 1 at 5 uA, same density as the outputs
xp2 drive pbias vdda vdda sg13_hv_pmos w=2u l=2u
xm1 drive vtref vssa vssa sg13_hv_nmos w=4u l=2u            $ 0.23 V vov balances the vt slope against rppd
xm2 pbias drive vtref vssa sg13_hv_nmos w=10u l=2u          $ wide, low vgs keeps xp2 saturated at 3.0 V
xr1 vtref vssa vssa rppd w=0.5u l=320u                      $ 165 kohm, 5 uA at 0.82 V

* beta multiplier, ptat current, held out of its zero state by a seed from the core
xpa ptatgate pbias vdda vdda sg13_hv_pmos w=0.5u l=4u       $ 0.7 uA seed
xpf ptatgate ptatbias vdda vdda sg13_hv_pmos w=1u l=1u      $ 1:1 with xpp
xma ptatgate ptatgate vssa vssa sg13_hv_nmos w=40u l=0.5u ng=4  $ weak inversion at 3 uA
xmb ptatcasc ptatgate ptatres vssa sg13_hv_nmos w=320u l=0.5u ng=32  $ 8x xma, 70 mV across rp
xmc ptatbias drive ptatcasc vssa sg13_hv_nmos w=4u l=0.5u   $ holds xmb drain near 0.9 V against supply
xrp ptatres vssa vssa rppd w=0.5u l=60u                     $ 2.3 uA
xpp ptatbias ptatbias vdda vdda sg13_hv_pmos w=1u l=1u      $ diode of the ptat mirror, short for speed

* common-mode reference
* vcm is the ptat current times rc || rb plus the ctat diode voltage scaled by
* rc / (rb + rc), weighted to hold 0.80 V within 10 mV over the corners
xpo vcm ptatbias vdda vdda sg13_hv_pmos w=2.2u l=1u ng=2    $ 2.2x xpp, 5 uA
xrc vcm vssa vssa rppd w=0.5u l=450u                        $ sets the ctat weight with rb
xrb vcm ctat vssa rppd w=0.5u l=156u                        $ 90 kohm source at ss_cold
xmd ctat ctat vssa vssa sg13_hv_nmos w=4.4u l=1u            $ weak inversion, steep ctat
xcv vcm vssa cap_cmim w=18.3u l=18.3u                       $ 0.5 pf, 40 ns with the divider at ss_cold

* start-up
* the injector pulls drive up while pbias sits more than two thresholds above
* it and is cut off in the running state, so it draws no static current
xse inject enab vdda vdda sg13_hv_pmos w=1u l=0.5u          $ off while powered down
xsu injectmid pbias inject vssa sg13_hv_nmos w=1u l=0.5u    $ small, only charges drive at start
xsd injectmid injectmid drive vssa sg13_hv_nmos w=1u l=0.5u $ one more threshold keeps the injector off when running

* enable kick
* the enable edge couples each slow gate line close to its running value, so
* the core settles in tens of ns instead of slewing pbias at 5 uA, and vcm is
* near its level while the servo takes up its offset in the bias wait
xkc pbias enab cap_cmim w=11u l=11u                         $ 0.18 pf, 1.4 V step at 3.3 V
xkg ptatgate ena cap_cmim w=7u l=7u                         $ 74 ff
xkp ptatbias enab cap_cmim w=3.2u l=3.2u                    $ 15 ff, 1.1 V step
xkv vcm ena cap_cmim w=11.5u l=11.5u                        $ 0.2 pf, steps vcm near its level for the servo's offset hold

* power-down
xfc pbias ena vdda vdda sg13_hv_pmos w=0.5u l=2u            $ weak, so the kick is not lost
xfp ptatbias ena vdda vdda sg13_hv_pmos w=0.5u l=2u
xfd drive enab vssa vssa sg13_hv_nmos w=1u l=0.5u           $ small, holds its gate against leakage only
xfe vtref enab vssa vssa sg13_hv_nmos w=1u l=0.5u
xfg ptatgate enab vssa vssa sg13_hv_nmos w=1u l=0.5u

* 10 uA outputs
xo1 ib1 pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=2         $ 2x xp1
xo2 ib2 pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=2
xo3 ib3 pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=2
xo4 ib4 pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=2
xo5 ib5 pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=2
xo6 ib6 pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=2
xo7 ib7 pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=2
xo8 ib8 pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=2
.ends
