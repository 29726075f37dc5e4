.subckt lvlup in out outb vddd vdda vssa

* input inverter at vddd
xm1 inb in vssa vssa sg13_hv_nmos w=1u l=0.45u
xm2 inb in vddd vddd sg13_hv_pmos w=2u l=0.4u      $ vsg only 0.3 v above vt at 1.08 v, ss, 0 c

* cross-coupled latch at vdda
xm3 na in vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2    $ 0.4 v overdrive at 1.08 v must beat xm5 fully on
xm4 nb inb vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2
xm5 na nb vdda vdda sg13_hv_pmos w=0.3u l=2u          $ weak, so 1.08 v on the pull-downs still wins at ss, 0 c
xm6 nb na vdda vdda sg13_hv_pmos w=0.3u l=2u

* output inverters
xm7 out na vssa vssa sg13_hv_nmos w=2u l=0.45u
xm8 out na vdda vdda sg13_hv_pmos w=4u l=0.4u
xm9 outb nb vssa vssa sg13_hv_nmos w=2u l=0.45u
xm10 outb nb vdda vdda sg13_hv_pmos w=4u l=0.4u

.ends
