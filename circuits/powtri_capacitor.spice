* powtri timing capacitor, 20 pF of MIM
.subckt powtri_capacitor top bottom
* four 5 pF units, so the drawn array can be common-centroid with its dummies
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends powtri_capacitor
