* powtri bias: V_GS/R reference, start-up, bias lines and the ictrl input
.subckt powtri_bias vdd vss en ictrl ia dvref vctrl vbn vbp vcn vcp ref_out ref_in

* enable inverter
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference core
* ref_out and ref_in are one net in the top cell; the loop-gain bench breaks it there
xmp1 core core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; low Vt and wide, so the follower keeps 0.25 V at 1.62 V
xmp2 ref_out core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmn1 ref_out vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; V_GS 0.75 V at 1 uA, within 4 mV from -20 to 85 C
xmn2 core ref_in vgs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; wide follower, weak inversion needs only 0.1 V across it
xrref1 vgs r1 vss sky130_fd_pr__res_high_po w=0.35 l=119
xrref2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=119
xrref3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=119
xrref4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=119
xrref5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=119
xrref6 r5 vss vss sky130_fd_pr__res_high_po w=0.35 l=119
xccomp ref_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; dominant pole of the reference loop

* start-up
xsu_pull start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up; W 0.42 at L 20 has no valid ss model
xsu_sense start vgs vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xsu_off start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_kick vdd start ref_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; follower, off once start falls below ref_out

* p line
xpsense vbp vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* n line
xnfeed vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* cascode lines
xcnfeed vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xcndiode vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcpfeed vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xcpdiode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; vdd - 0.93 V at tt

* reference outputs for the squarer
xiamir iacas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xiacas ia vcp iacas vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; low Vt leaves the mirror 0.35 V
xdvmir dvcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdvcas dvref vcp dvcas vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ictrl input diode
xctrl1 ictrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 32 um2 a unit, so eight give 0.3% of I_Control at one sigma
xctrl2 ictrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl3 ictrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl4 ictrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl5 ictrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl6 ictrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl7 ictrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl8 ictrl vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrctrl ictrl vctrl vss sky130_fd_pr__res_high_po w=0.35 l=50 ; gate-line filter, no DC current

* clamps while en is low
xcl_core core en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_vcp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_ref ref_out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_vbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_vcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_vctrl vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* line decoupling
* The Schmitt trigger's switching kicks vctrl by 6 mV and vbp by 4 mV through gate-drain capacitance,
* which moved I_T by 1% right after each edge and made the trigger chatter at 200 kHz.
xdec_vbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_vcp vdd vcp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_vcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdec_vctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire loads
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_vcp vcp vss 20f
cw_vcn vcn vss 20f
cw_vctrl vctrl vss 30f
cw_ia ia vss 10f
cw_dvref dvref vss 10f
cw_core core vss 5f
.ends powtri_bias
