.subckt servo q vcm vcmb z1 ibias ena run acq rng vdda vssa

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

* preset until release and while disabled
* qf and vi go to vcm from the kick's own buffer, and the integrating capacitor is
* shorted, so no charge of it reaches vcm at enable.
xk1 vcmb clear qf vssa sg13_hv_nmos w=1u l=0.45u
xk2 vcmb clear vi vssa sg13_hv_nmos w=1u l=0.45u
xk3 vcm clear zc vssa sg13_hv_nmos w=2u l=0.45u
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
* returned to vcm, so that its preset is a short. Its current into vcm is the
* integrator's, under 0.1 uA.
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

* offset hold, 30 uS into z1 and linear to +/-7 uA
* the z copies' mismatch puts microamps into z1, more than the integrator can take
* up before q's mean runs off. While acq is high, z1 drives the hold, and the
* stage settles z1 where the offset is cancelled. The hold then keeps that current.
* It reads against the vcm buffer, since vcm is still settling in the bias wait.
xm23 t3 pb vdda vdda sg13_hv_pmos w=10u l=2u              $ 10 uA
xrd5 t3 s3a vssa rppd w=0.5u l=21.2u                      $ 22 kOhm in all
xrd6 t3 s3b vssa rppd w=0.5u l=21.2u
xm24 a2 vcmb s3a s3a sg13_hv_pmos w=10u l=2u
xm25 b2 vh s3b s3b sg13_hv_pmos w=10u l=2u
xch vh vcmb cap_cmim w=14.1u l=14.1u                      $ 0.3 pF, 50 ns with z1 in the high range
xsa1 z1 acq vh vssa sg13_hv_nmos w=1u l=0.45u             $ nmos alone, the pmos is off near vcm
xsa2 vh acqb vh vssa sg13_hv_nmos w=0.5u l=0.45u          $ dummy, takes back the switch's channel charge
xsa3 acqb acq vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xsa4 acqb acq vdda vdda sg13_hv_pmos w=1u l=0.4u

* output mirrors, shared by both stages
* long, and cascoded on the pmos side, so that z1 sees little conductance
xm17 a2 a2 vssa vssa sg13_hv_nmos w=6u l=4u
xm18 b2 b2 vssa vssa sg13_hv_nmos w=6u l=4u
xm19 z1 a2 vssa vssa sg13_hv_nmos w=6u l=4u
xm20 p2 b2 vssa vssa sg13_hv_nmos w=6u l=4u
xm21 p2 p2 vdda vdda sg13_hv_pmos w=12u l=4u
xm22 pz p2 vdda vdda sg13_hv_pmos w=12u l=4u
xm26 z1 vcm pz vdda sg13_hv_pmos w=6u l=0.5u              $ cascode, its source near 1.8 V
.ends

