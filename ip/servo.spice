.subckt servo q vcm z1 ibias ena vdda vssa

* input filter
xrf q qf vssa rhigh w=0.5u l=120u                         $ 400 kOhm and 0.5 pF, 0.8 MHz pole
xcf qf vssa cap_cmim w=18u l=18u

* bias, 1 uA tail
xm1 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u
xm2 pb ibias vssa vssa sg13_hv_nmos w=0.4u l=2u           $ 1 uA, recentres q at 0.7 V/us after a clipped start
xm3 pb pb vdda vdda sg13_hv_pmos w=2u l=2u
xm4 ts pb vdda vdda sg13_hv_pmos w=2u l=2u

* saturating pair, its mean output current follows the mean of q
xm5 da vcm ts ts sg13_hv_pmos w=2u l=2u
xm6 z1 qf ts ts sg13_hv_pmos w=2u l=2u
xm7 da da vssa vssa sg13_hv_nmos w=1u l=4u
xm8 z1 da vssa vssa sg13_hv_nmos w=1u l=4u
xm9 pb ena vdda vdda sg13_hv_pmos w=0.5u l=0.5u           $ off when powered down
.ends
