* powtri testbench fixture: input currents, the top cell and its loads
.param ibias=2u ictrl=2u tbias=0

* cascoded input sources: 1 Gohm and 0.2 pF across each
iin_bias vdd ibias_src pwl(0 0 {tbias} 0 {tbias+10n} {ibias})
rin_bias vdd ibias_src 1g
cin_bias vdd ibias_src 0.2p
vmeas_bias ibias_src ibias 0
iin_ctrl vdd ictrl_src {ictrl}
rin_ctrl vdd ictrl_src 1g
cin_ctrl vdd ictrl_src 0.2p
vmeas_ctrl ictrl_src ictrl 0

* enable through 1 kohm, driven by the deck's enin
ren enin en 1k

xdut vdd 0 en ibias ictrl itri sq powtri
.include circuits/powtri.spice

* PLL diode input and sq load
vmeas_tri itri pll 0
xpll pll pll 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpll itri 0 0.1p
csq sq 0 20f
