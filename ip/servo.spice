.subckt servo q vcm vcmb z1 ibias ena run rng vdda vssa

* pi servo on the charge mode of c1 and c2
* the mode integrates the current into z1 at 1/(c1 - c2), so the loop is a double
* integrator: crossover near 230 kHz (high range) at 2 uS of proportional gain,
* zero at 90 kHz and signal pole at 1 MHz, which leaves 0.8% of c2's current at
* 8 MHz. Every capacitor is four times larger in the low range, as c1 - c2 is.

* input filter
xrf q qf vssa rhigh w=0.5u l=368u                         $ 1 MOhm, draws 0.5 uA of signal from q
xcf qf vssa cap_cmim w=10u l=10u                          $ 0.15 pF
xcfa qf fa cap_cmim w=17.3u l=17.3u                       $ 0.45 pF, low range
xsf fa rng vssa vssa sg13_hv_nmos w=1u l=0.45u

* preset during kick and while disabled
* qf, vi and the zero node go to vcm from the kick's own buffer. The output
* stage then carries the middle of the z offsets seen over the corners, so the
* current into z1 does not step at release.
xk1 vcmb clear qf vssa sg13_hv_nmos w=1u l=0.45u
xk2 vcmb clear vi vssa sg13_hv_nmos w=1u l=0.45u
xk3 vcmb clear zc vssa sg13_hv_nmos w=2u l=0.45u
xk4 clear run vssa vssa sg13_hv_nmos w=1u l=0.45u
xk5 clear run vdda vdda sg13_hv_pmos w=1u l=0.4u

* bias
xm1 ibias ibias vssa vssa sg13_hv_nmos w=4u l=2u
xm2 pb ibias vssa vssa sg13_hv_nmos w=1.2u l=2u           $ 3 uA
xm3 pb pb vdda vdda sg13_hv_pmos w=3u l=2u
xm4 pb ena vdda vdda sg13_hv_pmos w=0.5u l=0.5u           $ off when powered down

* integrator stage, 0.45 uS
* degenerated pair on 1 uA with its outputs mirrored down 4.4 times
xm5 t1 pb vdda vdda sg13_hv_pmos w=1u l=2u
xrd1 t1 s1a vssa rppd w=0.5u l=481u                       $ 0.5 MOhm in all, linear to 0.35 V of error
xrd2 t1 s1b vssa rppd w=0.5u l=481u
xm6 a1 qf s1a s1a sg13_hv_pmos w=2u l=2u
xm7 b1 vcm s1b s1b sg13_hv_pmos w=2u l=2u
xm8 a1 a1 vssa vssa sg13_hv_nmos w=2.2u l=8u
xm9 b1 b1 vssa vssa sg13_hv_nmos w=2.2u l=8u
xm10 vi a1 vssa vssa sg13_hv_nmos w=0.5u l=8u
xm11 p1 b1 vssa vssa sg13_hv_nmos w=0.5u l=8u
xm12 p1 p1 vdda vdda sg13_hv_pmos w=1u l=8u
xm13 vi p1 vdda vdda sg13_hv_pmos w=1u l=8u

* integrating capacitor and series zero
* returned to vcm, so that kick presets it without moving any charge. Its
* current into vcm is the integrator's, under 0.1 uA.
xrz1 vi rz1 vssa rppd w=0.5u l=413u                       $ 0.86 MOhm in all, sets the proportional gain
xrz2 rz1 rz2 vssa rppd w=0.5u l=413u
xrz3 rz2 rz3 vssa rppd w=0.5u l=413u
xrz4 rz3 zc vssa rppd w=0.5u l=413u
xci zc vcm cap_cmim w=36.5u l=36.5u                       $ 2 pF
xcia zc ca cap_cmim w=63.2u l=63.2u                       $ 6 pF, low range
xsi ca rng vcm vssa sg13_hv_nmos w=2u l=0.45u

* output stage, 5 uS into z1 and linear to +/-3 uA
* vi rising takes current out of z1, which lowers q's mean
xm14 t2 pb vdda vdda sg13_hv_pmos w=6u l=2u               $ 6 uA
xrd3 t2 s2a vssa rppd w=0.5u l=279u                       $ 0.29 MOhm in all
xrd4 t2 s2b vssa rppd w=0.5u l=279u
xm15 a2 vcm s2a s2a sg13_hv_pmos w=4u l=2u
xm16 b2 vi s2b s2b sg13_hv_pmos w=4u l=2u
xm17 a2 a2 vssa vssa sg13_hv_nmos w=2u l=4u
xm18 b2 b2 vssa vssa sg13_hv_nmos w=2u l=4u
xm19 z1 a2 vssa vssa sg13_hv_nmos w=2u l=4u
xm20 p2 b2 vssa vssa sg13_hv_nmos w=2u l=4u
xm21 p2 p2 vdda vdda sg13_hv_pmos w=4u l=4u
xm22 z1 p2 vdda vdda sg13_hv_pmos w=3.95u l=4u            $ with the drain step, about zero at vi = vcm, the middle of the z offsets over the corners
.ends

