kb_tspc_1_plain retention: every floating node from the slowest allowed clock edge
* Each case holds one kb_tspc_1_plain whose QN drives the D pin of a second one on the same clock (the
* lightest load sold, no wire). The QN cases run again at the heaviest load sold, csold (fF, QN's
* max_capacitance in cells/kb_tspc_1.toml) to ground, and each QN figure is the worse of the two. tclk (ns, 20 to 80 %) is the corner's clock transition limit,
* from the configuration's corner params, and every edge of the clock takes it.
* NAME_ns: time from the 50 % point of the edge that starts the phase until the node leaves its
* band (within 20 % of vdd from its rail). A node that holds to the end of the window prints the
* window. qn1_*_share: QN holding 1, lowest level over the falling edge, over the 10 ns low phase
* of a 50 MHz clock, and over the next rising edge with D at 0 again, as a share of vdd.
* pair_qn*_share: a second kb_tspc_1_plain on the same clock takes the first one's QN as D, and QN of
* the first falls (qnf) or rises (qnr) at the second rising edge. The second must capture the old
* value: its QN's least distance from the new value's rail over the 10 ns high phase after that
* edge, from 0.5 ns past the edge's end, as a share of vdd.

.subckt ff D CLK QN VDD VSS VNW VPW
* the plain cell has no p-well pin, so VPW ends here
X1 D CLK QN VDD VSS VNW kb_tspc_1_plain
.ends

.param window=100
.param csold=6
.param half=10
.param fast=0.02
.param rmp={tclk/0.6}
.param fr={fast/0.6}
.param tr=1
.param tf={tr+rmp+1}
.param tr2={tf+rmp+2}
.param td_low={tf+rmp/2+0.5}
.param td_high={tr+rmp/2+0.5}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vnw VNW 0 {vdd-fbb}
Vpw VPW 0 {fbb}

* CLOCKS
* CKP: one pulse, low-phase cases. CKS: one rise, high-phase cases. CKR: a pulse and a rise.
Vckp CKP 0 pwl(0 0 {(tr-rmp/2)*1n} 0 {(tr+rmp/2)*1n} {vdd} {(tf-rmp/2)*1n} {vdd} {(tf+rmp/2)*1n} 0)
Vcks CKS 0 pwl(0 0 {(tr-rmp/2)*1n} 0 {(tr+rmp/2)*1n} {vdd})
Vckr CKR 0 pwl(0 0 {(tr-rmp/2)*1n} 0 {(tr+rmp/2)*1n} {vdd} {(tf-rmp/2)*1n} {vdd} {(tf+rmp/2)*1n} 0
+ {(tr2-rmp/2)*1n} 0 {(tr2+rmp/2)*1n} {vdd})

* DATA
* steady, or changed after the phase has begun
Vd0 D0 0 0
Vd1 D1 0 {vdd}
Vdl01 DL01 0 pwl(0 0 {(td_low-fr/2)*1n} 0 {(td_low+fr/2)*1n} {vdd})
Vdl10 DL10 0 pwl(0 {vdd} {(td_low-fr/2)*1n} {vdd} {(td_low+fr/2)*1n} 0)
Vdh01 DH01 0 pwl(0 0 {(td_high-fr/2)*1n} 0 {(td_high+fr/2)*1n} {vdd})
Vdh10 DH10 0 pwl(0 {vdd} {(td_high-fr/2)*1n} {vdd} {(td_high+fr/2)*1n} 0)

* CASES
* l_: QN floats in the low phase, h_: X or Y floats in the high phase, r_: the rising-edge dip.
* cC: D captured at the first rise; dD: D in the phase watched.

Xl_c0d0 D0 CKP Q_l_c0d0 VDD VSS VNW VPW ff
Xload_l_c0d0 Q_l_c0d0 CKP QL_l_c0d0 VDD VSS VNW VPW ff
Xl_c0d1 DL01 CKP Q_l_c0d1 VDD VSS VNW VPW ff
Xload_l_c0d1 Q_l_c0d1 CKP QL_l_c0d1 VDD VSS VNW VPW ff
Xl_c1d1 D1 CKP Q_l_c1d1 VDD VSS VNW VPW ff
Xload_l_c1d1 Q_l_c1d1 CKP QL_l_c1d1 VDD VSS VNW VPW ff
Xl_c1d0 DL10 CKP Q_l_c1d0 VDD VSS VNW VPW ff
Xload_l_c1d0 Q_l_c1d0 CKP QL_l_c1d0 VDD VSS VNW VPW ff
Xh_c0d0 D0 CKS Q_h_c0d0 VDD VSS VNW VPW ff
Xload_h_c0d0 Q_h_c0d0 CKS QL_h_c0d0 VDD VSS VNW VPW ff
Xh_c1d0 DH10 CKS Q_h_c1d0 VDD VSS VNW VPW ff
Xload_h_c1d0 Q_h_c1d0 CKS QL_h_c1d0 VDD VSS VNW VPW ff
Xh_c1d1 D1 CKS Q_h_c1d1 VDD VSS VNW VPW ff
Xload_h_c1d1 Q_h_c1d1 CKS QL_h_c1d1 VDD VSS VNW VPW ff
Xh_c0d1 DH01 CKS Q_h_c0d1 VDD VSS VNW VPW ff
Xload_h_c0d1 Q_h_c0d1 CKS QL_h_c0d1 VDD VSS VNW VPW ff
Xr_c0d0 D0 CKR Q_r_c0d0 VDD VSS VNW VPW ff
Xload_r_c0d0 Q_r_c0d0 CKR QL_r_c0d0 VDD VSS VNW VPW ff

* hold race: QN of the first drives D of the second, whose QN drives a third D pin
Xp_qnf DL01 CKR Q_p_qnf VDD VSS VNW VPW ff
Xp2_qnf Q_p_qnf CKR Q2_p_qnf VDD VSS VNW VPW ff
Xload_p_qnf Q2_p_qnf CKR QL_p_qnf VDD VSS VNW VPW ff
Xp_qnr DL10 CKR Q_p_qnr VDD VSS VNW VPW ff
Xp2_qnr Q_p_qnr CKR Q2_p_qnr VDD VSS VNW VPW ff
Xload_p_qnr Q2_p_qnr CKR QL_p_qnr VDD VSS VNW VPW ff

* QN cases at the sold load
Xls_c0d0 D0 CKP Q_ls_c0d0 VDD VSS VNW VPW ff
Cls_c0d0 Q_ls_c0d0 0 {csold*1e-15}
Xls_c0d1 DL01 CKP Q_ls_c0d1 VDD VSS VNW VPW ff
Cls_c0d1 Q_ls_c0d1 0 {csold*1e-15}
Xls_c1d1 D1 CKP Q_ls_c1d1 VDD VSS VNW VPW ff
Cls_c1d1 Q_ls_c1d1 0 {csold*1e-15}
Xls_c1d0 DL10 CKP Q_ls_c1d0 VDD VSS VNW VPW ff
Cls_c1d0 Q_ls_c1d0 0 {csold*1e-15}
Xrs_c0d0 D0 CKR Q_rs_c0d0 VDD VSS VNW VPW ff
Crs_c0d0 Q_rs_c0d0 0 {csold*1e-15}

.csparam tr={tr*1n}
.csparam tf={tf*1n}
.csparam tr2={tr2*1n}
.csparam rmp={rmp*1n}
.csparam half={half*1n}
.csparam wl={(td_low+0.3)*1n}
.csparam wh={(td_high+0.3)*1n}
.csparam window={window*1n}
.csparam stop={(tr2+rmp+window+1)*1n}

.control
set num_threads=1
tran 10p $&stop 0 50p
let vdd = v(vdd)[0]

* RETENTION
* out: 1 where the node is outside its band after the watch starts
let out = (time ge wl) * (((v(q_l_c0d0) lt 0.8*vdd) + (v(q_ls_c0d0) lt 0.8*vdd)) gt 0)
let held = vecmin(out * time + (1 - out)) - tf
let qn1_d0 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "qn1_d0_ns = $&qn1_d0"
let out = (time ge wl) * (((v(q_l_c0d1) lt 0.8*vdd) + (v(q_ls_c0d1) lt 0.8*vdd)) gt 0)
let held = vecmin(out * time + (1 - out)) - tf
let qn1_d1 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "qn1_d1_ns = $&qn1_d1"
let out = (time ge wl) * (((v(q_l_c1d1) gt 0.2*vdd) + (v(q_ls_c1d1) gt 0.2*vdd)) gt 0)
let held = vecmin(out * time + (1 - out)) - tf
let qn0_d1 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "qn0_d1_ns = $&qn0_d1"
let out = (time ge wl) * (((v(q_l_c1d0) gt 0.2*vdd) + (v(q_ls_c1d0) gt 0.2*vdd)) gt 0)
let held = vecmin(out * time + (1 - out)) - tf
let qn0_d0 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "qn0_d0_ns = $&qn0_d0"
let out = (time ge wh) * (v(xh_c0d0.x1.x) lt 0.8*vdd)
let held = vecmin(out * time + (1 - out)) - tr
let x1_d0 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "x1_d0_ns = $&x1_d0"
let out = (time ge wh) * (v(xh_c1d0.x1.x) gt 0.2*vdd)
let held = vecmin(out * time + (1 - out)) - tr
let x0_d0 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "x0_d0_ns = $&x0_d0"
let out = (time ge wh) * (v(xh_c1d0.x1.y) lt 0.8*vdd)
let held = vecmin(out * time + (1 - out)) - tr
let y1_d0 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "y1_d0_ns = $&y1_d0"
let out = (time ge wh) * (v(xh_c1d1.x1.y) lt 0.8*vdd)
let held = vecmin(out * time + (1 - out)) - tr
let y1_d1 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "y1_d1_ns = $&y1_d1"
let out = (time ge wh) * (v(xh_c0d1.x1.y) gt 0.2*vdd)
let held = vecmin(out * time + (1 - out)) - tr
let y0_d1 = ((held lt window) * held + (held ge window) * window) * 1e9
echo "y0_d1_ns = $&y0_d1"

* QN LEVELS
* lowest of both loads
let inside = (time ge tf-rmp/2) * (time le wl)
let light = vecmin(v(q_l_c0d0) * inside + 9 * (1 - inside)) / vdd
let sold = vecmin(v(q_ls_c0d0) * inside + 9 * (1 - inside)) / vdd
let fall = light * (light le sold) + sold * (light gt sold)
echo "qn1_fall_share = $&fall"
let inside = (time ge tf-rmp/2) * (time le tf+half)
let light = vecmin(v(q_l_c0d0) * inside + 9 * (1 - inside)) / vdd
let sold = vecmin(v(q_ls_c0d0) * inside + 9 * (1 - inside)) / vdd
let low = light * (light le sold) + sold * (light gt sold)
echo "qn1_low_share = $&low"
let inside = (time ge tr2-rmp/2) * (time le tr2+rmp/2+0.5n)
let light = vecmin(v(q_r_c0d0) * inside + 9 * (1 - inside)) / vdd
let sold = vecmin(v(q_rs_c0d0) * inside + 9 * (1 - inside)) / vdd
let dip = light * (light le sold) + sold * (light gt sold)
echo "qn1_dip_share = $&dip"

* HOLD RACE
* old value of the first QN: 1 for qnf, 0 for qnr
let inside = (time ge tr2+rmp/2+0.5n) * (time le tr2+half)
let pair = 1 - vecmax(v(q2_p_qnf) * inside) / vdd
echo "pair_qnf_share = $&pair"
let pair = vecmin(v(q2_p_qnr) * inside + 9 * (1 - inside)) / vdd
echo "pair_qnr_share = $&pair"
.endc
.end
