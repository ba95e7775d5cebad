* powtri_schmitt: current-mode Schmitt trigger on the triangle current
.subckt powtri_schmitt vdd vss en vctrl vbn vbp itri_s up sq

* enable
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference, two vctrl units into the pfet line
xref1 ref_drain vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 ref_drain vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefcas pline ncas ref_drain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* reference cascode gate
* A unit diode under a cascode diode puts the reference drains at vctrl, the V_DS of the ictrl diode.
xncsrc ncas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnccas ncas ncas nc_unit vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncunit nc_unit nc_unit vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncoff ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pfet line, units of I_Control/4
xpdiode pline pline pdeg0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrpdiode vdd pdeg0 vss sky130_fd_pr__res_high_po w=0.35 l=315 ; 0.15 V at 0.5 uA
xploff pline en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up pull-down on the pfet line
* The line carries a few pF and only I_Control/4 moves it, so a pull-down helps it off the rail
* until the nfet line rises.
xkick pline kick_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkicksrc kick_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkicksense kick_gate nline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickoff kick_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input bias, I_Control into itri_s
xpbias1 itri_s pline pdeg1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpbias2 itri_s pline pdeg2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpbias3 itri_s pline pdeg3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpbias4 itri_s pline pdeg4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrpbias1 vdd pdeg1 vss sky130_fd_pr__res_high_po w=0.35 l=315
xrpbias2 vdd pdeg2 vss sky130_fd_pr__res_high_po w=0.35 l=315
xrpbias3 vdd pdeg3 vss sky130_fd_pr__res_high_po w=0.35 l=315
xrpbias4 vdd pdeg4 vss sky130_fd_pr__res_high_po w=0.35 l=315

* I_Control/2 into the nfet line
xpfeed1 nline pline pdeg5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpfeed2 nline pline pdeg6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrpfeed1 vdd pdeg5 vss sky130_fd_pr__res_high_po w=0.35 l=315
xrpfeed2 vdd pdeg6 vss sky130_fd_pr__res_high_po w=0.35 l=315

* nfet line
* Every nfet unit sits under a low-Vt cascode gated by nline, so the diode and each copy see one V_DS.
xndcas1 nline nline nd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndcas2 nline nline nd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndiode1 nd1 nline ndeg1 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndiode2 nd2 nline ndeg2 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrndiode1 ndeg1 vss vss sky130_fd_pr__res_high_po w=0.35 l=315
xrndiode2 ndeg2 vss vss sky130_fd_pr__res_high_po w=0.35 l=315
xnloff nline enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fixed half of I_Control out of decide
xnfix1 fixed_src nline ndeg3 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfix2 fixed_src nline ndeg4 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnfix1 ndeg3 vss vss sky130_fd_pr__res_high_po w=0.35 l=315
xrnfix2 ndeg4 vss vss sky130_fd_pr__res_high_po w=0.35 l=315
xnfcas decide nline fixed_src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small drain on decide

* hysteresis, I_Control steered between decide and the dump node
xnst1 steer_src nline ndeg5 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnst2 steer_src nline ndeg6 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnst3 steer_src nline ndeg7 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnst4 steer_src nline ndeg8 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnst1 ndeg5 vss vss sky130_fd_pr__res_high_po w=0.35 l=315
xrnst2 ndeg6 vss vss sky130_fd_pr__res_high_po w=0.35 l=315
xrnst3 ndeg7 vss vss sky130_fd_pr__res_high_po w=0.35 l=315
xrnst4 ndeg8 vss vss sky130_fd_pr__res_high_po w=0.35 l=315
xnscas steer nline steer_src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswdec decide gate_decide steer vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswdump dump gate_dump steer vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump keeper
* A follower holds dump at the level of decide, so the steering node hardly moves between states.
xkeep vdd dump_gate dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdgsrc dump_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdgrep dump_gate dump_gate dump_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdglevel dump_mid dump_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdgoff dump_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common-gate input
* itri_s follows cg_top, a long-channel V_GS that sits 0.1 to 0.2 V over decide.
xcg decide cg_gate itri_s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgsrc cg_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcglevel cg_top cg_top vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcgrep cg_gate cg_gate cg_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcgsink cg_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier
xpre pre_mid decide vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xprecas yp nline pre_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on nline the gain stays near 700 from y = 0.4 to 1.3 V
xpreload yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The load current across these resistors splits the clamp gates by about 0.25 V, which
* narrows the gap that y must cross between the clamps. A wider split overlaps the clamps at ff.
xshiftn yn y vss sky130_fd_pr__res_high_po w=0.35 l=200
xshiftp y yp vss sky130_fd_pr__res_high_po w=0.35 l=40
xyoff yp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* follower clamps on decide
* The pfet clamp keeps its body on vdd. With the body on decide the two clamps overlap at ff,
* the thresholds move by several % and at I_Control 1 uA the trigger stops switching.
xclampn vdd yn decide vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclampp vss yp decide vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, a replica of the preamplifier that trips at the level of decide
xgain gain_mid y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgaincas z nline gain_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgainload z vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzoff z enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* logic
* Logic is 0.5 um long. At 0.15 um the up and sq drivers leak 0.13 uA at ff and 85 C while en
* is low, and the faster steering broke the lower threshold at ff.
xnandn1 upb z nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnandn2 nand_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnandp1 upb z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnandp2 upb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupn up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupp up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsqn sq upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsqp sq upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering drive
* The decide switch takes its own copy of up. up carries the integrator's steering and the
* squarer's chopper and moves slowly, and the hysteresis must hold before up's edge reaches
* itri_s through the loop.
xcopyn up_steer upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcopyp up_steer upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgdecn gate_decide up_steer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgdecp gate_decide up_steer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgdumpn gate_dump upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgdumpp gate_dump upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
