.subckt qosc vdda vssa vddd vc vref en rst_n range clk outi outq ready timeout

* sequencer and level shifters
xseq clk en rst_n agood_d qsign_d range ana_en_d kick_d range_d ready timeout vddd vssa qosc_seq
xlen ana_en_d ena enab vddd vdda vssa lvlup
xlkick kick_d kick kickb vddd vdda vssa lvlup
xlrange range_d rngb rng vddd vdda vssa lvlup
xlagood agood agood_d vddd vssa lvldn
xlqsign qsign qsign_d vddd vssa lvldn

* bias
xbias ena enab vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdda vssa bias

* oscillator core
xap q i z1 g1 vcm ib1 ena enab rngap rngbap kap vdda vssa allpass
xint i q vc vg vcm ib2 ena enab rng hold holdb hold vpre vdda vssa integrator
xservo q vcm vcmb z1 ib8 ena servoen acq rng vdda vssa servo

* amplitude loop
xrect i q vcm vref ib5 ena enab vsum vrep vhi vlo vdda vssa rectifier
xagc vsum vrep vlo vc vcm vref kick kickb rng rngb ib6 ena enab vdda vssa vg vpre servoen vcmb z1 kap g1
+ hold holdb acq rngap rngbap agc
xagood vsum vhi vlo q vcm ib7 ena enab vdda vssa agood qsign agood

* pin buffers
xbufi i outi ib3 ena enab vdda vssa pinbuf
xbufq q outq ib4 ena enab vdda vssa pinbuf

* wire estimates
cw1 q vssa 30f
cw2 i vssa 30f
cw3 vcm vssa 50f
cw4 vc vssa 100f
cw5 vg vssa 20f
cw6 outi vssa 50f
cw7 outq vssa 50f
cw8 g1 vssa 20f
cw9 kap vssa 20f
.ends
