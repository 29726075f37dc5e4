.subckt rectifier i q vcm vref ibias ena enab vsum vrep vhi vlo vdda vssa

* bias
xbias ibias ibias vssa vssa sg13_hv_nmos w=20u l=4u ng=5            $ 10 uA input, 2 uA a finger
xtailref ptail ibias vssa vssa sg13_hv_nmos w=12u l=4u ng=3         $ 6 uA
xtaildiode ptail ptail vdda vdda sg13_hv_pmos w=16u l=4u ng=4       $ same as each tail
xclampsrc vclamp ptail vdda vdda sg13_hv_pmos w=5u l=16u            $ 0.5 uA, ten times the standing current
xclampgate vclamp vclamp clampmid vssa sg13_hv_nmos w=20u l=1u ng=10  $ 10x a clamp, same density
xclampdiode clampmid clampmid vssa vssa sg13_hv_nmos w=40u l=2u ng=10  $ 10x a rectifier diode

* enable kick
* the falling enab steps the tail gate most of the way down, so the tails
* do not wait on 6 uA slewing the gates of ten long pmos
xtailkick ptail enab cap_cmim w=16u l=16u                           $ 0.38 pf
xclampkick vclamp ena cap_cmim w=7.3u l=7.3u                        $ 80 ff, the clamp gates would take 0.4 us on their 0.5 ua

* rectifier cells
* each pair side feeds its node 6 uA +/- v/r, and a matched sink takes the 6 uA
* away. The node diode passes the positive rest and the clamp follower supplies
* the negative rest, both into the collector, so every node yields |v/r|.

* i channel
xtaili1 i_src_a ptail vdda vdda sg13_hv_pmos w=16u l=4u ng=4        $ 6 uA, saturated up to a 1.5 V gate at 3.0 V
xtaili2 i_src_b ptail vdda vdda sg13_hv_pmos w=16u l=4u ng=4
xpairi1 i_node_a i i_src_a i_src_a sg13_hv_pmos w=8u l=1u           $ own well, 2/gm near r/4, the same in the replica
xpairi2 i_node_b vcm i_src_b i_src_b sg13_hv_pmos w=8u l=1u
xdegi i_src_a i_src_b vssa rppd w=0.5u l=315u                       $ 3% under the replica, for the current the node capacitance loses
xsinki1 i_node_a ibias vssa vssa sg13_hv_nmos w=12.4u l=4u ng=3     $ 3% over the tail ratio, cancels its channel-length error
xsinki2 i_node_b ibias vssa vssa sg13_hv_nmos w=12.4u l=4u ng=3
xdiodei1 i_node_a i_node_a vssa vssa sg13_hv_nmos w=4u l=2u         $ 8 um2 against mismatch, its capacitance costs 3% at 8 MHz
xdiodei2 i_node_b i_node_b vssa vssa sg13_hv_nmos w=4u l=2u
xmirrori1 i_mirror_a i_node_a vssa vssa sg13_hv_nmos w=4u l=2u      $ matches xdiodei1
xmirrori2 i_mirror_b i_node_b vssa vssa sg13_hv_nmos w=4u l=2u
xcascodei1 psum vclamp i_mirror_a vssa sg13_hv_nmos w=2u l=0.5u     $ holds the mirror drain near the node voltage
xcascodei2 psum vclamp i_mirror_b vssa sg13_hv_nmos w=2u l=0.5u
xclampi1 psum vclamp i_node_a vssa sg13_hv_nmos w=2u l=1u           $ one tenth of xclampgate
xclampi2 psum vclamp i_node_b vssa sg13_hv_nmos w=2u l=1u

* q channel, a copy of the i channel
xtailq1 q_src_a ptail vdda vdda sg13_hv_pmos w=16u l=4u ng=4
xtailq2 q_src_b ptail vdda vdda sg13_hv_pmos w=16u l=4u ng=4
xpairq1 q_node_a q q_src_a q_src_a sg13_hv_pmos w=8u l=1u
xpairq2 q_node_b vcm q_src_b q_src_b sg13_hv_pmos w=8u l=1u
xdegq q_src_a q_src_b vssa rppd w=0.5u l=315u
xsinkq1 q_node_a ibias vssa vssa sg13_hv_nmos w=12.4u l=4u ng=3
xsinkq2 q_node_b ibias vssa vssa sg13_hv_nmos w=12.4u l=4u ng=3
xdiodeq1 q_node_a q_node_a vssa vssa sg13_hv_nmos w=4u l=2u
xdiodeq2 q_node_b q_node_b vssa vssa sg13_hv_nmos w=4u l=2u
xmirrorq1 q_mirror_a q_node_a vssa vssa sg13_hv_nmos w=4u l=2u
xmirrorq2 q_mirror_b q_node_b vssa vssa sg13_hv_nmos w=4u l=2u
xcascodeq1 psum vclamp q_mirror_a vssa sg13_hv_nmos w=2u l=0.5u
xcascodeq2 psum vclamp q_mirror_b vssa sg13_hv_nmos w=2u l=0.5u
xclampq1 psum vclamp q_node_a vssa sg13_hv_nmos w=2u l=1u
xclampq2 psum vclamp q_node_b vssa sg13_hv_nmos w=2u l=1u

* replica level shift
* a pmos at 0 V gate cannot keep its drain on the rectifier node saturated, so
* vref and vssa both go up one matched source follower
xshiftsrc1 ref_high ptail vdda vdda sg13_hv_pmos w=5u l=4u          $ 1.9 uA
xshiftsrc2 ref_low ptail vdda vdda sg13_hv_pmos w=5u l=4u
xshift1 vssa vref ref_high ref_high sg13_hv_pmos w=4u l=1u          $ own well, only gate current from vref
xshift2 vssa vssa ref_low ref_low sg13_hv_pmos w=4u l=1u

* replica channel, a copy of the i channel
xtailr1 r_src_a ptail vdda vdda sg13_hv_pmos w=16u l=4u ng=4
xtailr2 r_src_b ptail vdda vdda sg13_hv_pmos w=16u l=4u ng=4
xpairr1 r_node_a ref_high r_src_a r_src_a sg13_hv_pmos w=8u l=1u
xpairr2 r_node_b ref_low r_src_b r_src_b sg13_hv_pmos w=8u l=1u
xdegr r_src_a r_src_b vssa rppd w=0.5u l=325u                       $ 167 kohm, 3 uA at 0.5 V
xsinkr1 r_node_a ibias vssa vssa sg13_hv_nmos w=12.4u l=4u ng=3
xsinkr2 r_node_b ibias vssa vssa sg13_hv_nmos w=12.4u l=4u ng=3
xdioder1 r_node_a r_node_a vssa vssa sg13_hv_nmos w=4u l=2u
xdioder2 r_node_b r_node_b vssa vssa sg13_hv_nmos w=4u l=2u
xmirrorr1 r_mirror_a r_node_a vssa vssa sg13_hv_nmos w=4u l=2u
xmirrorr2 r_mirror_b r_node_b vssa vssa sg13_hv_nmos w=4u l=2u
xcascoder1 prep vclamp r_mirror_a vssa sg13_hv_nmos w=2u l=0.5u
xcascoder2 prep vclamp r_mirror_b vssa sg13_hv_nmos w=2u l=0.5u
xclampr1 prep vclamp r_node_a vssa sg13_hv_nmos w=2u l=1u
xclampr2 prep vclamp r_node_b vssa sg13_hv_nmos w=2u l=1u

* outputs
* the replica mirror is 28:22, within 0.04% of 4/pi
xcollsum psum psum vdda vdda sg13_hv_pmos w=22u l=4u ng=22          $ long, for the drain step from vsum to vhi
xoutsum vsum psum vdda vdda sg13_hv_pmos w=22u l=4u ng=22
xcollrep prep prep vdda vdda sg13_hv_pmos w=22u l=4u ng=22
xoutrep vhi prep vdda vdda sg13_hv_pmos w=28u l=4u ng=28

* loads, ten units for vsum and eleven for the replica
* the 26 kohm units set 1.5 V at vref = 0.5 V and, with their own capacitance,
* the 22 MHz pole on vsum
xsum1 vsum sum1 vssa rppd w=0.5u l=50u
xsum2 sum1 sum2 vssa rppd w=0.5u l=50u
xsum3 sum2 sum3 vssa rppd w=0.5u l=50u
xsum4 sum3 sum4 vssa rppd w=0.5u l=50u
xsum5 sum4 sum5 vssa rppd w=0.5u l=50u
xsum6 sum5 sum6 vssa rppd w=0.5u l=50u
xsum7 sum6 sum7 vssa rppd w=0.5u l=50u
xsum8 sum7 sum8 vssa rppd w=0.5u l=50u
xsum9 sum8 sum9 vssa rppd w=0.5u l=50u
xsum10 sum9 vssa vssa rppd w=0.5u l=50u
xrep1 vhi vrep vssa rppd w=0.5u l=50u
xrep2 vrep vlo vssa rppd w=0.5u l=50u
xrep3 vlo rep3 vssa rppd w=0.5u l=50u
xrep4 rep3 rep4 vssa rppd w=0.5u l=50u
xrep5 rep4 rep5 vssa rppd w=0.5u l=50u
xrep6 rep5 rep6 vssa rppd w=0.5u l=50u
xrep7 rep6 rep7 vssa rppd w=0.5u l=50u
xrep8 rep7 rep8 vssa rppd w=0.5u l=50u
xrep9 rep8 rep9 vssa rppd w=0.5u l=50u
xrep10 rep9 rep10 vssa rppd w=0.5u l=50u
xrep11 rep10 vssa vssa rppd w=0.5u l=50u

* power-down
xofftail ptail ena vdda vdda sg13_hv_pmos w=1u l=0.5u               $ small, holds its node against leakage only
xoffsum psum ena vdda vdda sg13_hv_pmos w=1u l=0.5u
xoffrep prep ena vdda vdda sg13_hv_pmos w=1u l=0.5u
xoffbias ibias enab vssa vssa sg13_hv_nmos w=1u l=0.5u
xoffclamp vclamp enab vssa vssa sg13_hv_nmos w=0.5u l=4u          $ weak, so it does not drain the enable kick
.ends
