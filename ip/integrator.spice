.subckt integrator i q vc vg vcm ibias ena enab rng kick kickb hold vpre vdda vssa
xin i x2 z2 q vcm ibias ena enab vdda vssa icfoa_n
xr2a i g2a x2 vssa sg13_hv_nmos w=0.6u l=3u                $ low range balances with r2b's gate halfway up from threshold
xr2c i g2c x2 vssa sg13_hv_nmos w=0.6u l=6u                $ high range only, the larger loss of its smaller capacitors
xr2b i g2b x2 vssa sg13_hv_nmos w=0.9u l=3u                $ equal to r1

* c3 bank to ground
xc3 z2 vssa cap_cmim w=36.5u l=36.5u                      $ 2 pF, equal to c1
xc3a z2 za cap_cmim w=29.4u l=29.4u                       $ low range, equal to c1's units
xc3b z2 zb cap_cmim w=29.4u l=29.4u
xc3c z2 zc cap_cmim w=29.4u l=29.4u
xs1 za rng vssa vssa sg13_hv_nmos w=10u l=0.45u ng=2      $ grounded switch, 0.1 kOhm
xs2 zb rng vssa vssa sg13_hv_nmos w=10u l=0.45u ng=2
xs3 zc rng vssa vssa sg13_hv_nmos w=10u l=0.45u ng=2

* the preset holds q through z2 from enable to release, with r2 held off
xk1 vpre hold z2 vssa sg13_hv_nmos w=4u l=0.45u
xk2 vc kickb g2a vssa sg13_hv_nmos w=1u l=0.45u
xk3 vc kick g2a vdda sg13_hv_pmos w=1u l=0.45u
xk4 g2a kick vssa vssa sg13_hv_nmos w=0.5u l=20u           $ weak, the pass gates turn on before it turns off
xk5 vg kickb g2b vssa sg13_hv_nmos w=1u l=0.45u
xk6 vg kick g2b vdda sg13_hv_pmos w=1u l=0.45u
xk7 g2b kick vssa vssa sg13_hv_nmos w=0.5u l=20u

* high range share, held off in the low range and during the preset
xk8 g2a rng g2c vdda sg13_hv_pmos w=1u l=0.45u
xk9 g2c rng vssa vssa sg13_hv_nmos w=1u l=0.45u
xk10 g2c kick vssa vssa sg13_hv_nmos w=0.5u l=20u

* power-down clamps, so each enable starts from the same charge on c3 and on q and i
xpd1 z2 enab vssa vssa sg13_hv_nmos w=1u l=0.45u
xpd2 q enab vssa vssa sg13_hv_nmos w=1u l=0.45u
xpd3 i enab vssa vssa sg13_hv_nmos w=1u l=0.45u

* wire estimates
cw1 x2 vssa 10f
cw2 z2 vssa 15f
cw3 q vssa 20f
.ends
