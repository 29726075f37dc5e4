.subckt servo q vcm z1 ibias ena vdda vssa

* input filter
* pole near 19 kHz with a zero near 75 kHz for the loop's phase, and a second
* pole near 300 kHz against the signal. Both capacitors return to vcm, so the
* filter starts balanced when vcm rises at enable. It is cleared during kick.
xrf1 q rf vssa rhigh w=0.5u l=800u                        $ 2.2 MOhm
xrf2 rf rz vssa rhigh w=0.5u l=220u                       $ 0.6 MOhm
xcf rz vcm cap_cmim w=49u l=49u                           $ 3.6 pF, keeps the pole under 30 kHz at ff_hot
xrf3 rf qf vssa rhigh w=0.5u l=180u                       $ 0.5 MOhm
xcf2 qf vcm cap_cmim w=26u l=26u                          $ 1 pF

* cleared to vcm while disabled
xk1 vcm disable rf vssa sg13_hv_nmos w=1u l=0.45u
xk2 vcm disable rz vssa sg13_hv_nmos w=1u l=0.45u
xk3 vcm disable qf vssa sg13_hv_nmos w=1u l=0.45u
xk4 disable ena vssa vssa sg13_hv_nmos w=1u l=0.45u
xk5 disable ena vdda vdda sg13_hv_pmos w=1u l=0.4u

* bias
xm1 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u
xm2 pb ibias vssa vssa sg13_hv_nmos w=1.2u l=4u           $ 1.5 uA
xm3 pb pb vdda vdda sg13_hv_pmos w=3u l=4u
xm4 pb ena vdda vdda sg13_hv_pmos w=0.5u l=0.5u           $ off when powered down

* degenerated pair, linear for 0.4 V of offset on q's mean
xm5 sa pb vdda vdda sg13_hv_pmos w=3u l=4u
xm6 sb pb vdda vdda sg13_hv_pmos w=3u l=4u
xrs1 sa rs vssa rhigh w=0.5u l=56u                        $ 0.3 MOhm in all
xrs2 rs sb vssa rhigh w=0.5u l=56u
xm7 na vcm sa sa sg13_hv_pmos w=4u l=2u
xm8 nb qf sb sb sg13_hv_pmos w=4u l=2u

* output at a half, about 1.5 uS in all
xm9 na na vssa vssa sg13_hv_nmos w=4u l=8u ng=4
xm10 nb nb vssa vssa sg13_hv_nmos w=4u l=8u ng=4
xm11 z1 na vssa vssa sg13_hv_nmos w=2u l=8u
xm12 pd nb vssa vssa sg13_hv_nmos w=2u l=8u
xm13 pd pd vdda vdda sg13_hv_pmos w=2u l=4u
xm14 z1 pd vdda vdda sg13_hv_pmos w=2u l=4u
.ends
