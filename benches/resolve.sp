* resolve: SAE rising at 50% to the first buffered latch output (DN or DP) at 50%, 50 mV, both polarities
* csamp reads a 50 mV bitline differential held on floating 30 fF bitlines, once with BL high (XP) and
* once with BLB high (XN); t_resolve_ns is the worse of the two. A latch that has not crossed within
* the 10 ns window prints the window, so a slow latch fails the row instead of voiding the run.
* q_bl_high_v and q_blb_high_v are Q at the end (SWT = 0, so Q follows decision 1): the polarity check.

.param dv=0.05 cbl=30f
.param t_rel=0.2n t_sae=0.4n t_edge=20p

XP BLP BLBP SAE 0 QP ERRP VDDS 0 csamp
XN BLN BLBN SAE 0 QN ERRN VDDS 0 csamp

* Bitline loads, set through bench switches that open at t_rel; then the bitlines float.
CBLP BLP 0 {cbl}
CBLBP BLBP 0 {cbl}
CBLN BLN 0 {cbl}
CBLBN BLBN 0 {cbl}
VHI HI 0 {vdd}
VLO LO 0 {vdd-dv}
SBLP BLP HI PRE 0 swset
SBLBP BLBP LO PRE 0 swset
SBLN BLN LO PRE 0 swset
SBLBN BLBN HI PRE 0 swset
.model swset sw vt=0.5 vh=0.1 ron=100 roff=1e15

VDDS VDDS 0 {vdd}
VPRE PRE 0 PWL(0 1 {t_rel} 1 {t_rel+t_edge} 0)
VSAE SAE 0 PWL(0 0 {t_sae} 0 {t_sae+t_edge} {vdd})

* Sum of the two buffered outputs, in units of VDD: both are 0 in reset, and the first to rise decides.
BOUTP OUTSP 0 V=(v(xp.dn)+v(xp.dp))/{vdd}
BOUTN OUTSN 0 V=(v(xn.dn)+v(xn.dp))/{vdd}
BSAEN SAEN 0 V=v(sae)/{vdd}

.control
tran 50p 10.6n
meas tran tsae when v(saen)=0.5 rise=1
* The window: 10 ns from SAE at 50%. A crossing that the measure does not find, or finds after the
* window, reads as the window.
let tend = tsae + 10e-9
let tp = tend
let tn = tend
meas tran tp when v(outsp)=0.5 rise=1
meas tran tn when v(outsn)=0.5 rise=1
let tworse = tp
if tn > tp
  let tworse = tn
end
if tworse > tend
  let tworse = tend
end
let t_resolve_ns = (tworse - tsae) * 1e9
let n = length(time) - 1
let q_bl_high_v = v(qp)[n]
let q_blb_high_v = v(qn)[n]
print t_resolve_ns q_bl_high_v q_blb_high_v
.endc
.end
