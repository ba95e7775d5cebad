* powtri squarer, replica pair and g_m trim loop
.subckt powtri_squarer vdd vss en up ibias ia dvref vbp vcp tail ref dummy trim_out trim_in

* enable
* Gates at L = 0.5 um, since a minimum-length pfet leaks 37 nA at ff and 85 C.
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* chopper phases
xphase_bp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphase_bn upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphase_dp upd upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphase_dn upd upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ibias input
* 24 units, so one unit is the I_Bias/24 reference of the trim loop
* The low-Vt diode on top gives the reference copy's cascode its gate, so the copy sits at the input's V_DS.
xib_cascode ibias ibias ibmid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xib1 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib3 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib4 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib5 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib6 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib7 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib8 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib9 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib10 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib11 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib12 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib13 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib14 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib15 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib16 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib17 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib18 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib19 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib20 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib21 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib22 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib23 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib24 ibmid ibmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ibias gate line
* The pin keeps its diode while en is low, since the source that feeds it has no other path.
xibgate_n ibmid en ibgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xibgate_p ibmid enb ibgate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xibgate_off ibgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim reference, I_Bias/24
xbias_ref ref_mid ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_ref_cascode inject ibias ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squarer feed, I_Bias/4
xfeed1 feed ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed2 feed ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed3 feed ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed4 feed ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed5 feed ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed6 feed ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed_diode feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_copy stack feed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_off feed en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* linear term, fixed part
xlin_fixed1 sum ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin_fixed2 sum ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin_fixed3 sum ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* linear term, steered part
xlin_steer1 steer ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin_steer2 steer ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin_steer3 steer ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin_steer4 steer ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin_steer5 steer ibgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ia input
xia1 ia ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia2 ia ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia3 ia ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia4 ia ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia_follow square ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia_feed follow_feed ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower supply, I_a/2
* The follower draws its drain current from a copy of I_a, so the square term stays off until ia is up.
* From vdd it drove 13 uA of feed-forward while the reference was still starting.
xfollow_diode follow_feed follow_feed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_copy1 follow follow_feed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_copy2 follow follow_feed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_off follow_feed en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* translinear loop
* stack and follow have bulk on source, which the layout gives an isolated p-well in deep n-well.
* Wide devices keep the loop in weak inversion up to I_Bias 5.5 uA.
xsq_base base base vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsq_stack stack stack base base sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsq_follow follow stack square square sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsq_fixed sum square vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=1 ad=3.92 as=3.92 pd=27.58 ps=27.58
xsq_steer steer square vss vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=1 ad=6.53 as=6.53 pd=45.58 ps=45.58
xsq_off square enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim pair
* It steers the steered part between the sum and vdd, so I_T runs from 0.6 to 1.6 times the feed-forward.
xtrim_dump vdd trim_in steer vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_keep sum nhigh steer vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing mirror, unit I_T/8
* No cascode on the diode, so the line holds its level while vcp is still at vdd during start-up.
* Its ratio error is common to every copy and lies inside the trim loop.
xsum_m1 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsum_m2 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsum_off sum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail line feed, I_T/4
xtf_m1 tf_x1 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtf_c1 tailgate vcp tf_x1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtf_m2 tf_x2 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtf_c2 tailgate vcp tf_x2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ref and dummy copies, I_T/8 each
xref_m ref_x sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_c ref vcp ref_x vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy_m dummy_x sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy_c dummy vcp dummy_x vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* centre copy, I_T/8
xcentre_m centre_x sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcentre_c centre vcp centre_x vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail sink
* Long units, so the replica tail keeps the 1:4 ratio at the V_DS that the stand-in gives both.
xtail_diode tailgate tailgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_replica rtail tailgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_off tailgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* centre stack, the same stack as the integrator's ref replica
xcentre centre centre foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoot foot foot vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; stands for the tail's V_DS

* dV_ref string
* A quarter of dvref flows through it, so the mismatch of its source and sink moves the centre by a few mV only.
xdv_cascode dvref dvref dvmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdv1 dvmid dvmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv2 dvmid dvmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv3 dvmid dvmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv4 dvmid dvmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The sink is cascoded, since its drain follows the centre by 0.4 V over the range and moved dV_ref by 1%.
xdv_sink low_x dvmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv_sink_cascode low dvref low_x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv_feed dvp_x dvmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv_feed_cascode dvp dvref dvp_x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdvp_diode dvp dvp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp_copy high dvp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, since its drain follows the centre
xdvp_off dvp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstring_high high centre vss sky130_fd_pr__res_high_po w=0.35 l=24
xstring_low centre low vss sky130_fd_pr__res_high_po w=0.35 l=24

* replica input chopper
* Low-Vt switches, since these nodes sit between 0.7 and 1.4 V, where a pfet_01v8 at ss and 1.62 V does not conduct.
* L = 1 um keeps their leakage at 85 C from loading the integrator node.
xin_ah_n gate_a upd high vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_ah_p gate_a upb high vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_al_n gate_a upb low vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_al_p gate_a upd low vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_bl_n gate_b upd low vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_bl_p gate_b upb low vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_bh_n gate_b upb high vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_bh_p gate_b upd high vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* replica pair, one pair unit each side
xrep_a drain_a gate_a rtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_b drain_b gate_b rtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica loads
* One diode a side. W/L 2 keeps the drains 0.8 V over vss at ss, 1.62 V and I_Bias 5.5 uA, so both units stay saturated.
xdiode_a drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode_b drain_b drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode_a_off drain_a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdiode_b_off drain_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* I_Bias/24 into the low side
* The trim reference joins the side with the lower gate, so both diodes carry one current at balance.
* Transmission gates, since the drains sit anywhere from 0.65 V (ss) to 1.7 V (ff).
xinject_a_n drain_a upb inject vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinject_a_p drain_a upd inject vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinject_b_n drain_b upd inject vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinject_b_p drain_b upb inject vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* diode copies
xcopy_a copy_xa drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_ca top_a vcp copy_xa vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, so the copy keeps 0.3 V of V_SD on vcp at ss and 5.5 uA
xcopy_b copy_xb drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_cb top_b vcp copy_xb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* comparing mirror
* Stacked diodes put the diode side near 2 V_GS, where the trim pair's gates want it.
xlow_a mid_a nlow vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhigh_a top_a nhigh mid_a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlow_b mid_b nlow vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhigh_b top_b nhigh mid_b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlow_off nlow enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh_off nhigh enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror chopper
* With up high side b is the diode and side a feeds the trim integrator.
xlow_b_sw mid_b upd nlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_a_sw mid_a upb nlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhigh_b_n top_b upd nhigh vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_b_p top_b upb nhigh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_a_n top_a upb nhigh vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_a_p top_a upd nhigh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xout_a_n top_a upd trim_out vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xout_a_p top_a upb trim_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xout_b_n top_b upb trim_out vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xout_b_p top_b upd trim_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* trim integrator
* The capacitor hangs on nhigh, the trim pair's reference, so shorting it while en is low
* starts the trim at mid-share (1.1 times the feed-forward).
xcint trim_out nhigh sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xtrim_rest trim_out enb nhigh vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_ibgate ibgate vss 15f
cw_square square vss 5f
cw_follow follow vss 3f
cw_stack stack vss 3f
cw_sum sum vss 15f
cw_steer steer vss 5f
cw_tailgate tailgate vss 15f
cw_tail tail vss 10f
cw_rtail rtail vss 3f
cw_centre centre vss 3f
cw_high high vss 3f
cw_low low vss 3f
cw_dvmid dvmid vss 3f
cw_gate_a gate_a vss 3f
cw_gate_b gate_b vss 3f
cw_drain_a drain_a vss 3f
cw_drain_b drain_b vss 3f
cw_inject inject vss 3f
cw_top_a top_a vss 3f
cw_top_b top_b vss 3f
cw_nlow nlow vss 3f
cw_nhigh nhigh vss 5f
cw_ibmid ibmid vss 5f
cw_trim_out trim_out vss 5f
cw_trim_in trim_in vss 3f
cw_ref ref vss 10f
cw_dummy dummy vss 10f
cw_upd upd vss 5f
cw_upb upb vss 5f
.ends powtri_squarer
