kb_tspc_1_plain coupling: QN floating in the low phase against a full-swing neighbour
* Each case holds one kb_tspc_1_plain whose QN drives the D pin of a second one on the same clock (the
* lightest load sold, no wire), and runs again with QN at the heaviest load sold instead, csold (fF,
* QN's max_capacitance in cells/kb_tspc_1.toml) to ground. The clock falls with the corner's tclk and an aggressor swings
* rail to rail in 50 ps through Cc, 1 ns later. Cc is set from the ratio Cc / (Cc + C of the net),
* where C of the net is everything on QN but Cc: a first run measures it on two more copies from
* the step a known charge makes, and the second run takes Cc = ratio / (1 - ratio) * C.
* qnV_E_kept: QN holding V with the aggressor's edge E, least distance from the opposite rail
* from the edge to the end of the 10 ns low phase of a 50 MHz clock, as a share of vdd, the worse
* of both loads.
* qnV_E_step, qnV_E_step_sold: QN's step at the aggressor's edge, share of vdd, at each load, for
* the hand check (vdd * ratio). cnetV_ff, cnetV_sold_ff: C of the net at each load.

.subckt ff D CLK QN VDD VSS VNW VPW
* the plain cell has no p-well pin, so VPW ends here
X1 D CLK QN VDD VSS VNW kb_tspc_1_plain
.ends

.param ratio=0.1
.param csold=6
.param charge=0.2
.param half=10
.param rmp={tclk/0.6}
.param tr=1
.param tf={tr+rmp+1}
.param ta={tf+rmp/2+1}
.param swing=0.05
.param ti={ta}
.param pulse=0.05

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vnw VNW 0 {vdd-fbb}
Vpw VPW 0 {fbb}

* CLOCK, DATA AND AGGRESSORS
Vck CK 0 pwl(0 0 {(tr-rmp/2)*1n} 0 {(tr+rmp/2)*1n} {vdd} {(tf-rmp/2)*1n} {vdd} {(tf+rmp/2)*1n} 0)
Vd0 D0 0 0
Vd1 D1 0 {vdd}
Vrise ARISE 0 pwl(0 0 {(ta-swing/2)*1n} 0 {(ta+swing/2)*1n} {vdd})
Vfall AFALL 0 pwl(0 {vdd} {(ta-swing/2)*1n} {vdd} {(ta+swing/2)*1n} 0)

* CASES
* qn1_: D captured 0, qn0_: D captured 1; D keeps its level.

Xqn1_fall D0 CK Q_qn1_fall VDD VSS VNW VPW ff
Xload_qn1_fall Q_qn1_fall CK QL_qn1_fall VDD VSS VNW VPW ff
Cc_qn1_fall AFALL Q_qn1_fall 1e-18
Xqn1_rise D0 CK Q_qn1_rise VDD VSS VNW VPW ff
Xload_qn1_rise Q_qn1_rise CK QL_qn1_rise VDD VSS VNW VPW ff
Cc_qn1_rise ARISE Q_qn1_rise 1e-18
Xqn0_rise D1 CK Q_qn0_rise VDD VSS VNW VPW ff
Xload_qn0_rise Q_qn0_rise CK QL_qn0_rise VDD VSS VNW VPW ff
Cc_qn0_rise ARISE Q_qn0_rise 1e-18
Xqn0_fall D1 CK Q_qn0_fall VDD VSS VNW VPW ff
Xload_qn0_fall Q_qn0_fall CK QL_qn0_fall VDD VSS VNW VPW ff
Cc_qn0_fall AFALL Q_qn0_fall 1e-18

* CASES AT THE SOLD LOAD
Xqn1_fall_s D0 CK Q_qn1_fall_s VDD VSS VNW VPW ff
Cs_qn1_fall Q_qn1_fall_s 0 {csold*1e-15}
Cc_qn1_fall_s AFALL Q_qn1_fall_s 1e-18
Xqn1_rise_s D0 CK Q_qn1_rise_s VDD VSS VNW VPW ff
Cs_qn1_rise Q_qn1_rise_s 0 {csold*1e-15}
Cc_qn1_rise_s ARISE Q_qn1_rise_s 1e-18
Xqn0_rise_s D1 CK Q_qn0_rise_s VDD VSS VNW VPW ff
Cs_qn0_rise Q_qn0_rise_s 0 {csold*1e-15}
Cc_qn0_rise_s ARISE Q_qn0_rise_s 1e-18
Xqn0_fall_s D1 CK Q_qn0_fall_s VDD VSS VNW VPW ff
Cs_qn0_fall Q_qn0_fall_s 0 {csold*1e-15}
Cc_qn0_fall_s AFALL Q_qn0_fall_s 1e-18

* CHARGE STEPS
* A trapezoid of current moves the charge in pulse (ns) onto QN, toward the opposite rail.
.param current={charge*1e-15/((pulse-0.01)*1e-9)}
Xc1 D0 CK Q_c1 VDD VSS VNW VPW ff
Xload_c1 Q_c1 CK QL_c1 VDD VSS VNW VPW ff
Ic1 Q_c1 0 pwl(0 0 {ti*1n} 0 {(ti+0.01)*1n} {current} {(ti+pulse-0.01)*1n} {current} {(ti+pulse)*1n} 0)
Xc0 D1 CK Q_c0 VDD VSS VNW VPW ff
Xload_c0 Q_c0 CK QL_c0 VDD VSS VNW VPW ff
Ic0 0 Q_c0 pwl(0 0 {ti*1n} 0 {(ti+0.01)*1n} {current} {(ti+pulse-0.01)*1n} {current} {(ti+pulse)*1n} 0)
Xc1s D0 CK Q_c1s VDD VSS VNW VPW ff
Cs_c1 Q_c1s 0 {csold*1e-15}
Ic1s Q_c1s 0 pwl(0 0 {ti*1n} 0 {(ti+0.01)*1n} {current} {(ti+pulse-0.01)*1n} {current} {(ti+pulse)*1n} 0)
Xc0s D1 CK Q_c0s VDD VSS VNW VPW ff
Cs_c0 Q_c0s 0 {csold*1e-15}
Ic0s 0 Q_c0s pwl(0 0 {ti*1n} 0 {(ti+0.01)*1n} {current} {(ti+pulse-0.01)*1n} {current} {(ti+pulse)*1n} 0)

.csparam ratio={ratio}
.csparam charge={charge*1e-15}
.csparam ta={ta*1n}
.csparam ti={ti*1n}
.csparam pulse={pulse*1n}
.csparam tend={(tf+half)*1n}

.control
set num_threads=1

* C OF THE NET
tran 5p $&tend 0 20p
let before = (time ge ti-20p) * (time le ti)
let after = (time ge ti+pulse+50p) * (time le ti+pulse+70p)
let drop1 = vecmax(v(q_c1) * before - 9 * (1 - before)) - vecmax(v(q_c1) * after - 9 * (1 - after))
let rise0 = vecmax(v(q_c0) * after - 9 * (1 - after)) - vecmax(v(q_c0) * before - 9 * (1 - before))
let cnet1 = charge / drop1
let cnet0 = charge / rise0
let cnet1_ff = cnet1 * 1e15
let cnet0_ff = cnet0 * 1e15
echo "cnet1_ff = $&cnet1_ff"
echo "cnet0_ff = $&cnet0_ff"
let drop1 = vecmax(v(q_c1s) * before - 9 * (1 - before)) - vecmax(v(q_c1s) * after - 9 * (1 - after))
let rise0 = vecmax(v(q_c0s) * after - 9 * (1 - after)) - vecmax(v(q_c0s) * before - 9 * (1 - before))
let cnet1s = charge / drop1
let cnet0s = charge / rise0
let cnet1_sold_ff = cnet1s * 1e15
let cnet0_sold_ff = cnet0s * 1e15
echo "cnet1_sold_ff = $&cnet1_sold_ff"
echo "cnet0_sold_ff = $&cnet0_sold_ff"

* AGGRESSORS
let cc1 = ratio / (1 - ratio) * cnet1
let cc0 = ratio / (1 - ratio) * cnet0
alter cc_qn1_fall $&cc1
alter cc_qn1_rise $&cc1
alter cc_qn0_rise $&cc0
alter cc_qn0_fall $&cc0
let cc1s = ratio / (1 - ratio) * cnet1s
let cc0s = ratio / (1 - ratio) * cnet0s
alter cc_qn1_fall_s $&cc1s
alter cc_qn1_rise_s $&cc1s
alter cc_qn0_rise_s $&cc0s
alter cc_qn0_fall_s $&cc0s
tran 5p $&tend 0 20p
let vdd = v(vdd)[0]
let watch = (time ge ta-25p) * (time le tend)
let before = (time ge ta-70p) * (time le ta-50p)
let after = (time ge ta+50p) * (time le ta+70p)

* worse of both loads
let light = vecmin(v(q_qn1_fall) * watch + 9 * (1 - watch)) / vdd
let sold = vecmin(v(q_qn1_fall_s) * watch + 9 * (1 - watch)) / vdd
let kept = light * (light le sold) + sold * (light gt sold)
echo "qn1_fall_kept = $&kept"
let light = vecmin(v(q_qn1_rise) * watch + 9 * (1 - watch)) / vdd
let sold = vecmin(v(q_qn1_rise_s) * watch + 9 * (1 - watch)) / vdd
let kept = light * (light le sold) + sold * (light gt sold)
echo "qn1_rise_kept = $&kept"
let light = 1 - vecmax(v(q_qn0_rise) * watch - 9 * (1 - watch)) / vdd
let sold = 1 - vecmax(v(q_qn0_rise_s) * watch - 9 * (1 - watch)) / vdd
let kept = light * (light le sold) + sold * (light gt sold)
echo "qn0_rise_kept = $&kept"
let light = 1 - vecmax(v(q_qn0_fall) * watch - 9 * (1 - watch)) / vdd
let sold = 1 - vecmax(v(q_qn0_fall_s) * watch - 9 * (1 - watch)) / vdd
let kept = light * (light le sold) + sold * (light gt sold)
echo "qn0_fall_kept = $&kept"
let step = (vecmax(v(q_qn1_fall) * before - 9 * (1 - before)) - vecmax(v(q_qn1_fall) * after - 9 * (1 - after))) / vdd
echo "qn1_fall_step = $&step"
let step = (vecmax(v(q_qn0_rise) * after - 9 * (1 - after)) - vecmax(v(q_qn0_rise) * before - 9 * (1 - before))) / vdd
echo "qn0_rise_step = $&step"
let step = (vecmax(v(q_qn1_fall_s) * before - 9 * (1 - before)) - vecmax(v(q_qn1_fall_s) * after - 9 * (1 - after))) / vdd
echo "qn1_fall_step_sold = $&step"
let step = (vecmax(v(q_qn0_rise_s) * after - 9 * (1 - after)) - vecmax(v(q_qn0_rise_s) * before - 9 * (1 - before))) / vdd
echo "qn0_rise_step_sold = $&step"
.endc
.end
