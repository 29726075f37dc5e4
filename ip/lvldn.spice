.subckt lvldn in out vddd vssa

* thick-oxide gates take the full vdda swing at in
xm1 mid in vssa vssa sg13_hv_nmos w=1u l=0.45u
xm2 mid in vddd vddd sg13_hv_pmos w=2u l=0.4u
xm3 out mid vssa vssa sg13_hv_nmos w=2u l=0.45u
xm4 out mid vddd vddd sg13_hv_pmos w=4u l=0.4u

.ends
