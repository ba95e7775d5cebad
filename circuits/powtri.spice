* powtri top cell
.subckt powtri vdd vss en ibias ictrl itri sq
xbias vdd vss en ictrl ia dvref vctrl vbn vbp vcn vcp ref ref powtri_bias
xsquarer vdd vss en ibias ia dvref vbp vcp it itc trim trim powtri_squarer
xintegrator vdd vss en up vctrl it itc vbn vbp vcn vcp cap itri_s itri_o powtri_integrator
xcapacitor cap vss powtri_capacitor
xschmitt vdd vss en vctrl vbn vbp itri_s up sq powtri_schmitt
xoutput vdd vss en vctrl vbp vcp itri_o itri powtri_output
.ends powtri
