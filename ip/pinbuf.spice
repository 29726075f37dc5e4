.subckt pinbuf in out ibias ena enab vdda vssa

* bias
xmb0 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u         $ 10 uA in
xmb1 pb ibias vssa vssa sg13_hv_nmos w=1u l=2u            $ references at 2.5 uA
xmb2 pb pb vdda vdda sg13_hv_pmos w=3u l=2u
xmb3 vbn2 pb vdda vdda sg13_hv_pmos w=3u l=2u
xmb4 na na vssa vssa sg13_hv_nmos w=0.62u l=0.5u         $ translinear replica, output pair at 40 uA
xmb5 vbn2 vbn2 na vssa sg13_hv_nmos w=0.5u l=0.5u
xmb6 vbp2 ibias vssa vssa sg13_hv_nmos w=1u l=2u
xmb7 pa pa vdda vdda sg13_hv_pmos w=1.88u l=0.5u
xmb8 vbp2 vbp2 pa vdda sg13_hv_pmos w=1.5u l=0.5u

* power-down clamps
xpd1 hp ena vdda vdda sg13_hv_pmos w=1u l=0.45u
xpd2 pb ena vdda vdda sg13_hv_pmos w=1u l=0.45u
xpd3 hn enab vssa vssa sg13_hv_nmos w=1u l=0.45u
xpd4 ibias enab vssa vssa sg13_hv_nmos w=1u l=0.45u
xpd5 vbp2 ena vdda vdda sg13_hv_pmos w=1u l=0.45u           $ the replicas leave these floating for microseconds after enable falls
xpd6 vbn2 enab vssa vssa sg13_hv_nmos w=1u l=0.45u

* input pair and class-ab branch
xm1 tw pb vdda vdda sg13_hv_pmos w=12u l=2u               $ 10 uA tail
xm2 f1 out tw tw sg13_hv_pmos w=10u l=0.5u ng=2
xm3 f2 in tw tw sg13_hv_pmos w=10u l=0.5u ng=2
xm4 f1 f1 vssa vssa sg13_hv_nmos w=1u l=0.5u
xm5 f2 f2 vssa vssa sg13_hv_nmos w=1u l=0.5u
xm6 hn f1 vssa vssa sg13_hv_nmos w=2u l=0.5u              $ 10 uA class-ab branch
xm7 e4 f2 vssa vssa sg13_hv_nmos w=2u l=0.5u
xm8 e4 e4 vdda vdda sg13_hv_pmos w=3u l=0.5u
xm9 hp e4 vdda vdda sg13_hv_pmos w=3u l=0.5u
xm10 hp vbn2 hn vssa sg13_hv_nmos w=1u l=0.5u
xm11 hn vbp2 hp vdda sg13_hv_pmos w=3u l=0.5u

* output pair
xm12 out hn vssa vssa sg13_hv_nmos w=10u l=0.5u ng=2      $ 40 uA quiescent, 90 uA peak into 2 pF at 14 MHz
xm13 out hp vdda vdda sg13_hv_pmos w=30u l=0.5u ng=6
xrz out oc vssa rppd w=1u l=36u                         $ 9.4 kOhm, under 3.8 dB of peaking into 2 pF
xcc1 oc hn cap_cmim w=8u l=8u
xcc2 oc hp cap_cmim w=8u l=8u
.ends
