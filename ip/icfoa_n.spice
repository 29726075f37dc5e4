.subckt icfoa_n y x z w vcm ibias ena enab vdda vssa

* bias
xmb0 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u         $ 10 uA in, long for matching
xmb1 pb ibias vssa vssa sg13_hv_nmos w=1u l=2u            $ references at 2.5 uA, mirrors ratioed up
xmb2 pb pb vdda vdda sg13_hv_pmos w=3u l=2u               $ pmos reference, 0.25 V vdsat for the tails
xmb3 vbn2 pb vdda vdda sg13_hv_pmos w=3u l=2u
xmb4 na na vssa vssa sg13_hv_nmos w=1.25u l=0.5u          $ translinear replica, output pairs at 40 uA
xmb5 vbn2 vbn2 na vssa sg13_hv_nmos w=0.5u l=0.5u
xmb6 vbp2 ibias vssa vssa sg13_hv_nmos w=1u l=2u
xmb7 pa pa vdda vdda sg13_hv_pmos w=1.88u l=0.5u
xmb8 vbp2 vbp2 pa vdda sg13_hv_pmos w=1.5u l=0.5u
xmb9 vcn pb vdda vdda sg13_hv_pmos w=3u l=2u
xmb10 vcn vcn vssa vssa sg13_hv_nmos w=0.5u l=2u          $ low cascode gate keeps the z copy lower in the swing
xmb11 vcp ibias vssa vssa sg13_hv_nmos w=1u l=2u
xmb12 vcp vcp vdda vdda sg13_hv_pmos w=0.5u l=2u

* power-down clamps
xpd1 gp ena vdda vdda sg13_hv_pmos w=1u l=0.45u
xpd2 hp ena vdda vdda sg13_hv_pmos w=1u l=0.45u
xpd3 pb ena vdda vdda sg13_hv_pmos w=1u l=0.45u
xpd4 gn enab vssa vssa sg13_hv_nmos w=1u l=0.45u
xpd5 hn enab vssa vssa sg13_hv_nmos w=1u l=0.45u
xpd6 ibias enab vssa vssa sg13_hv_nmos w=1u l=0.45u
xpd7 vbp2 ena vdda vdda sg13_hv_pmos w=1u l=0.45u           $ the replicas leave these floating for microseconds after enable falls
xpd8 vbn2 enab vssa vssa sg13_hv_nmos w=1u l=0.45u

* x loop, followers average x and y against a vcm replica
xm1 sx pb vdda vdda sg13_hv_pmos w=12u l=2u               $ 10 uA follower loads
xm2 sy pb vdda vdda sg13_hv_pmos w=12u l=2u
xm3 sc pb vdda vdda sg13_hv_pmos w=12u l=2u
xm4 vssa x sx sx sg13_hv_pmos w=10u l=0.5u                $ followers take x and y over 0.3 V to 1.3 V
xm5 vssa y sy sy sg13_hv_pmos w=10u l=0.5u
xm6 vssa vcm sc sc sg13_hv_pmos w=10u l=0.5u
xra1 sx m vssa rhigh w=0.5u l=61u                         $ 200 kOhm, under 25% current swing in the followers
xra2 sy m vssa rhigh w=0.5u l=61u
xca1 sx m cap_cmim w=5.6u l=5.6u                          $ equal capacitive average, small for the follower pole
xca2 sy m cap_cmim w=5.6u l=5.6u
xm7 tn ibias vssa vssa sg13_hv_nmos w=16u l=2u            $ 40 uA tail
xm8 u1 m tn vssa sg13_hv_nmos w=20u l=0.5u ng=2           $ pair at 1.8 V common mode
xm9 u2 sc tn vssa sg13_hv_nmos w=20u l=0.5u ng=2
xm10 u1 u1 vdda vdda sg13_hv_pmos w=6u l=0.5u
xm11 u2 u2 vdda vdda sg13_hv_pmos w=6u l=0.5u
xm12 gp u1 vdda vdda sg13_hv_pmos w=12u l=0.5u ng=2       $ source into the class-ab branch, gain 2
xm13 e2 u2 vdda vdda sg13_hv_pmos w=12u l=0.5u ng=2
xm14 e2 e2 vssa vssa sg13_hv_nmos w=4u l=0.5u
xm19 gn e2 vssa vssa sg13_hv_nmos w=4u l=0.5u             $ sink out of the class-ab branch
xm20 gp vbn2 gn vssa sg13_hv_nmos w=4u l=0.5u             $ floating class-ab control, 20 uA each
xm34 gn vbp2 gp vdda sg13_hv_pmos w=12u l=0.5u

* x and z output pairs
xm15 xn gn vssa vssa sg13_hv_nmos w=20u l=0.5u ng=4       $ 40 uA quiescent, 100 uA peak, wide for the x pole
xm16 xp gp vdda vdda sg13_hv_pmos w=30u l=0.5u ng=6
xm35 x vcn xn vssa sg13_hv_nmos w=40u l=0.5u ng=4         $ cascodes hold x and z pairs at equal vds
xm36 x vcp xp vdda sg13_hv_pmos w=40u l=0.5u ng=4
xm17 zn gn vssa vssa sg13_hv_nmos w=20u l=0.5u ng=4       $ copy of the x pair, crossed below so that iz = -ix
xm18 zp gp vdda vdda sg13_hv_pmos w=30u l=0.5u ng=6
xm37 dp vcn zn vssa sg13_hv_nmos w=40u l=0.5u ng=4
xm38 dn vcp zp vdda sg13_hv_pmos w=40u l=0.5u ng=4
xm39 dq dp vdda vdda sg13_hv_pmos w=30u l=0.5u ng=6       $ crossing mirrors, wide-swing cascode on both sides
xm45 dp vcp dq vdda sg13_hv_pmos w=40u l=0.5u ng=4
xm40 zq dp vdda vdda sg13_hv_pmos w=30u l=0.5u ng=6
xm41 z vcp zq vdda sg13_hv_pmos w=40u l=0.5u ng=4
xm42 dm dn vssa vssa sg13_hv_nmos w=10u l=0.5u ng=2
xm46 dn vcn dm vssa sg13_hv_nmos w=40u l=0.5u ng=4
xm43 zm dn vssa vssa sg13_hv_nmos w=10u l=0.5u ng=2
xm44 z vcn zm vssa sg13_hv_nmos w=40u l=0.5u ng=4
xcx y dp cap_cmim w=10.35u l=10.35u                       $ cancels the x-node capacitive current that the copy carries into z
xrz1 x xc vssa rppd w=1u l=17u                            $ 4.4 kOhm nulling resistor against peaking at ff_hot
xcc1 xc gn cap_cmim w=10u l=10u                           $ miller compensation, 160 MHz loop crossover
xcc2 xc gp cap_cmim w=10u l=10u

* w buffer
xm21 tw pb vdda vdda sg13_hv_pmos w=24u l=2u              $ 20 uA tail
xm22 f1 w tw tw sg13_hv_pmos w=20u l=0.5u ng=2
xm23 f2 z tw tw sg13_hv_pmos w=20u l=0.5u ng=2
xm24 f1 f1 vssa vssa sg13_hv_nmos w=2u l=0.5u
xm25 f2 f2 vssa vssa sg13_hv_nmos w=2u l=0.5u
xm26 hn f1 vssa vssa sg13_hv_nmos w=4u l=0.5u             $ 20 uA class-ab branch
xm27 e4 f2 vssa vssa sg13_hv_nmos w=4u l=0.5u
xm28 e4 e4 vdda vdda sg13_hv_pmos w=6u l=0.5u
xm29 hp e4 vdda vdda sg13_hv_pmos w=6u l=0.5u
xm30 hp vbn2 hn vssa sg13_hv_nmos w=6u l=0.5u             $ wide, so w keeps 40 uA on the x pair's replica
xm31 hn vbp2 hp vdda sg13_hv_pmos w=6u l=0.5u
xm32 w hn vssa vssa sg13_hv_nmos w=10u l=0.5u ng=2        $ 40 uA quiescent into c1, c2 and the pin buffer
xm33 w hp vdda vdda sg13_hv_pmos w=30u l=0.5u ng=6
xrz2 w wc vssa rppd w=1u l=20u
xcc3 wc hn cap_cmim w=10u l=10u
xcc4 wc hp cap_cmim w=10u l=10u
.ends
