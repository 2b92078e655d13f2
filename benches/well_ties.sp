well ties: bias nets kept apart from the rails
* The bias nets sit 0.3 V inside the rails at every corner, so a path from a bias net to a
* rail draws current even where the corner's own bias is zero.
.param vbias=0.3

Vdd_tap VDD_tap 0 {vdd}
Vss_tap VSS_tap 0 0
Vnw_tap VNW_tap 0 {vdd-vbias}
Vpw_tap VPW_tap 0 {vbias}
Xtap VDD_tap VSS_tap VNW_tap VPW_tap kb_biastap

Vdd_end VDD_end 0 {vdd}
Vss_end VSS_end 0 0
Vnw_end VNW_end 0 {vdd-vbias}
Vpw_end VPW_end 0 {vbias}
Xend VDD_end VSS_end VNW_end VPW_end kb_endcap

.control
op
let tap_vpw = abs(i(vpw_tap)) * 1e9
let tap_vnw = abs(i(vnw_tap)) * 1e9
let end_vpw = abs(i(vpw_end)) * 1e9
let end_vnw = abs(i(vnw_end)) * 1e9
echo "tap_vpw_na = $&tap_vpw"
echo "tap_vnw_na = $&tap_vnw"
echo "endcap_vpw_na = $&end_vpw"
echo "endcap_vnw_na = $&end_vnw"
.endc
.end
