* powtri top cell
.subckt powtri vdd vss en ibias ictrl itri sq
xbias vdd vss en ictrl ia dvref vctrl vbn vbp vcn vcp refloop refloop powtri_bias
xsquarer vdd vss en up ibias ia dvref vbp vcp tail ref dummy trimloop trimloop powtri_squarer
xintegrator vdd vss en up vctrl tail ref dummy vbn vbp vcn vcp cap itri_s itri_o powtri_integrator
xcapacitor cap vss powtri_capacitor
xschmitt vdd vss en vctrl vbn vbp itri_s up sq powtri_schmitt
xoutput vdd vss en vctrl vbp vcp itri_o itri itri_o powtri_output
.ends powtri
