* powtri_output: triangle current copy to the itri pin
.subckt powtri_output vdd vss en vctrl vbp vcp itri_o itri shift_gate

* enable
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sink of I_Control, eight vctrl units
* Units stay in parallel. Two units in series carry a few % less than one unit, by an amount
* that moves with I_Control, which no fixed ratio can absorb.
xsink1 sink vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 sink vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 sink vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 sink vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half of I_Control biases the level shifter, which pulls the 10 pF gate line down as the
* triangle falls. One unit was suspected of slewing at ss, but four moved the amplitude there
* only from -16.0% to -15.7%.
xsink5 shift_sink vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink6 shift_sink vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink7 shift_sink vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink8 shift_sink vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenshift gate en shift_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink cascode
* The replica holds the sink drains at vctrl, because the units lose about 7% per volt
* of drain voltage against the bias diode. Its current is a vctrl unit copy, so the
* replica and the sink cascode keep equal densities over the I_Control range.
xcasn itri_o cascode sink vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four replica widths for four units
xrepref rep_ref vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepswitch rep_gate en rep_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepdiode rep_gate rep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepsrc rep_top rep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepen cascode enb rep_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepcas cascode cascode rep_unit vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepunit rep_unit rep_unit vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepoff cascode enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter
* The pfet_01v8 diode needs about 1.25 V, so its gate sits one lvt V_GS below the input
* node to keep that node above 0.7 V at ss. Four sink units carry its bias.
* shift_gate is itri_o in the top cell; the loop-gain bench breaks the loop there.
xshift itri_o shift_gate gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L, its leakage at ff 85 C robs the shift current

* input diode and output mirror, common-centroid ABBA BAAB
xdiode1 diode_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.17 as=2.17 pd=15.6 ps=15.6 ; 600 um2 a side for 0.25% of copy
xmirror1 mirror_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.17 as=2.17 pd=15.6 ps=15.6
xmirror2 mirror_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.17 as=2.17 pd=15.6 ps=15.6
xdiode2 diode_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.17 as=2.17 pd=15.6 ps=15.6
xmirror3 mirror_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.17 as=2.17 pd=15.6 ps=15.6
xdiode3 diode_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.17 as=2.17 pd=15.6 ps=15.6
xdiode4 diode_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.17 as=2.17 pd=15.6 ps=15.6
xmirror4 mirror_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.17 as=2.17 pd=15.6 ps=15.6

* cascodes
* lvt devices, because vcp leaves a pfet_01v8 cascode no headroom
xcasd itri_o vcp diode_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcaso itri vcp mirror_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
