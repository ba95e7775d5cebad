* powtri squarer and g_m trim loop
.subckt powtri_squarer vdd vss en ibias ia dvref vbp vcp it itc trim_out trim_in

* enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias input
xref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; six units, each carries I_Bias/6
xref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_pass ibias en gbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate line switch, no dc current
xref_off gbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squarer feed
xfeed_n feed gbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_p1 feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed_p2 top feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed_p3 casn feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_d casn casn cas_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcas_u cas_s cas_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit diode, so the cascoded I_Bias/6 copy sees the Vds of the input
xfeed_off feed en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* translinear loop
* sq2 and sq3 have bulk on source to keep the loop exponent at 1, so the drawn block needs an isolated p-well in deep n-well.
xsq1 stack stack vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.6 ps=56.6 ; wide for weak inversion at 0.7 uA
xsq2 top top stack stack sky130_fd_pr__nfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.6 ps=56.6
xsq3 vdd top square square sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsq4 sum square vss vss sky130_fd_pr__nfet_01v8_lvt w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58 ; I_sq/4, kept under I_T/4 at every corner
xia1 ia ia vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia2 ia ia vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia3 square ia vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; I_a/2 for the follower

* I_T mirror
xsum_p sum_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit carries I_T/4
xsum_c sum vcp sum_d vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; low-Vt cascode, vcp leaves no room for pfet_01v8
xsum_off sum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xit_p1 it_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xit_p2 it_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xit_p3 it_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xit_p4 it_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xit_c it vcp it_d vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6
xitc_p1 itc_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xitc_p2 itc_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xitc_p3 itc_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xitc_p4 itc_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xitc_c itc vcp itc_d vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6
xmid_p1 mid_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_p2 mid_d sum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_c mid vcp mid_d vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6

* trim current
xtrim_supply trim_supply enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_lim1 trim_s vbp trim_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; seven 1 uA units cap the trim, so the replicas never reach triode
xtrim_lim2 trim_s vbp trim_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_lim3 trim_s vbp trim_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_lim4 trim_s vbp trim_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_lim5 trim_s vbp trim_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_lim6 trim_s vbp trim_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_lim7 trim_s vbp trim_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_p trim_n trim_in trim_s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low Vt keeps trim_out high enough for rep_b
xtrim_n1 trim_n trim_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim_n_off trim_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_n2 sum trim_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; adds I_trim/4 to the sum

* reference string
xres1 dvref res_a vss sky130_fd_pr__res_high_po w=1 l=15.8
xres2 res_a centre vss sky130_fd_pr__res_high_po w=1 l=15.8
xres3 centre res_b vss sky130_fd_pr__res_high_po w=1 l=15.8
xres4 res_b low vss sky130_fd_pr__res_high_po w=1 l=15.8
xlow_off low enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* centre follower
xmid mid centre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; replica at I_T/2 sets the centre
xfollow vss mid low low sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; sinks dvref, holds the centre with no load on mid
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, the follower loop rings without it

* replica pair
* Half-size replicas, so the pair is held at I_Bias/6.
xrep_a rep_d dvref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrep_b trim_out low vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrep_p1 rep_s1 rep_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; low Vt leaves rep_a out of triode at 10 uA
xrep_c1 rep_d vcp rep_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xrep_p2 rep_s2 rep_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xrep_c2 trim_out vcp rep_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; cascodes match the Vds, 1% error here is 5% of I_Bias/6
xrep_ref ref_d gbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; I_Bias/6
xrep_cas trim_out casn ref_d vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* trim_out starts at vss, so the trim begins at its cap and pulls the mirror gate down within 1 us.
xtrim_off trim_out enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xctrim trim_out vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF dominant pole of the trim loop

* wire loads
cw_sum sum vss 15f
cw_gbias gbias vss 15f
cw_top top vss 3f
cw_square square vss 3f
cw_mid mid vss 3f
cw_low low vss 5f
cw_dvref dvref vss 5f
cw_centre centre vss 3f
cw_rep_d rep_d vss 5f
cw_trim_out trim_out vss 5f
cw_trim_n trim_n vss 3f

.ends
