well ties, plain style: the n-well bias kept apart from the rails
* VNW sits 0.3 V below VDD at every corner, so a path from it to a rail draws current even
* where the corner's own bias is zero.
.param vbias=0.3

Vdd_tap VDD_tap 0 {vdd}
Vss_tap VSS_tap 0 0
Vnw_tap VNW_tap 0 {vdd-vbias}
Xtap VDD_tap VSS_tap VNW_tap kb_biastap_plain

Vdd_end VDD_end 0 {vdd}
Vss_end VSS_end 0 0
Vnw_end VNW_end 0 {vdd-vbias}
Xend VDD_end VSS_end VNW_end kb_endcap_plain

.control
op
let tap_vnw = abs(i(vnw_tap)) * 1e9
let end_vnw = abs(i(vnw_end)) * 1e9
echo "tap_vnw_na = $&tap_vnw"
echo "endcap_vnw_na = $&end_vnw"
.endc
.end
