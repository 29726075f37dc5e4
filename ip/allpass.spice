.subckt allpass q i z1 vc vcm ibias ena enab rng rngb kick vdda vssa
xap y1 x1 z1 i vcm ibias ena enab vdda vssa icfoa_p
xr1 y1 vc x1 vssa sg13_hv_nmos w=0.9u l=3u                $ 14 MHz at vc = 3.0 V, vov 0.75 V at 8 MHz

* c1 and c2, high range units always in
xc1 y1 q cap_cmim w=36.5u l=36.5u                         $ 2 pF
xc2 z1 q cap_cmim w=20.3u l=20.3u                         $ 0.62 pF, c1/c2 = 1 + (1 + cz1/c2)^2 with 0.25 pF at z1
xc1a y1 qa cap_cmim w=29.4u l=29.4u                       $ low range, 1.3 pF units: c1 = 5.9 pF keeps f a quarter of the high range's
xc1b y1 qb cap_cmim w=29.4u l=29.4u
xc1c y1 qc cap_cmim w=29.4u l=29.4u
xc2a z1 qd cap_cmim w=21.4u l=21.4u                       $ 0.69 pF units: c2 = 2.68 pF keeps i and q equal with cz1 near 0.2 pF
xc2b z1 qe cap_cmim w=21.4u l=21.4u
xc2c z1 qf cap_cmim w=21.4u l=21.4u

* range switches on the low-impedance side
xsn1 q rng qa vssa sg13_hv_nmos w=20u l=0.45u ng=4        $ 0.1 kOhm with the pmos over 0.3 V to 1.3 V
xsp1 q rngb qa vdda sg13_hv_pmos w=20u l=0.45u ng=4
xsn2 q rng qb vssa sg13_hv_nmos w=20u l=0.45u ng=4
xsp2 q rngb qb vdda sg13_hv_pmos w=20u l=0.45u ng=4
xsn3 q rng qc vssa sg13_hv_nmos w=20u l=0.45u ng=4
xsp3 q rngb qc vdda sg13_hv_pmos w=20u l=0.45u ng=4
xsn4 q rng qd vssa sg13_hv_nmos w=10u l=0.45u ng=2
xsp4 q rngb qd vdda sg13_hv_pmos w=10u l=0.45u ng=2
xsn5 q rng qe vssa sg13_hv_nmos w=10u l=0.45u ng=2
xsp5 q rngb qe vdda sg13_hv_pmos w=10u l=0.45u ng=2
xsn6 q rng qf vssa sg13_hv_nmos w=10u l=0.45u ng=2
xsp6 q rngb qf vdda sg13_hv_pmos w=10u l=0.45u ng=2

* kick shorts c1 and c2
xk1 q kick y1 vssa sg13_hv_nmos w=2u l=0.45u
xk2 q kick z1 vssa sg13_hv_nmos w=2u l=0.45u

.ends
