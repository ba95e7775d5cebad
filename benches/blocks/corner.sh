#!/bin/sh
# Rewrites a block bench read on stdin for one corner of the limits: kit section, passives, supply, temperature.
case "$1" in
  tt) section=tt; passives=nom; supply=1.8; temp=27 ;;
  ss) section=ss; passives=high; supply=1.62; temp=-20 ;;
  ff) section=ff; passives=low; supply=1.98; temp=85 ;;
  *) echo "corner.sh: unknown corner '$1'" >&2; exit 2 ;;
esac
kit=/opt/pdk/sky130A/libs.tech/combined
sed -e "s#^\.lib \(.*\)/sky130.lib.spice tt\$#.lib \1/sky130.lib.spice $section\\
.include $kit/continuous/parameters_res_$passives.spice\\
.include $kit/continuous/parameters_cap_$passives.spice#" \
    -e "s/\(^\.param.*\b\(vsup\|supply\|vdd\)\)=1\.8\b/\1=$supply/" \
    -e "s/^\(\s*\(set vsup =\|alter vup dc =\|alterparam vstart =\) \)1\.8\$/\1$supply/" \
    -e "s/^\.temp 27\$/.temp $temp/"
