* swap: the bitline differential across one CS operation at a set dV (what-if runs of issue 6)
* One CS operation as benches/offset.sp of commit 2c7ea5f drives it (4 ns SAE pulses, SWT t_gap after
* the first pulse ends, the second pulse 2.5 ns after SWT), on floating 30 fF bitlines set to dV at 0.2 ns.
* Prints the bitline differential before decision 1 (d0_mv), when SWT rises (d1_mv) and just before the
* second SAE pulse (d2_mv): at dV = 0, d2_mv - d0_mv is what the swap added to what decision 2 sees.
* t_saei_fall_ns: SAEI's fall after the first pulse, from SAE's fall (the latch reset).
* DV and TGAP (s) are filled in by whatif.py.

.param cbl=30f dv=DV t_gap=TGAP
.param t_rel=0.2n t_edge=20p t_sae1=0.4n t_hi=4.0n t_lo=2.5n
.param t_swt={t_sae1+t_hi+t_gap} t_sae2={t_swt+t_lo}

XDUT BL BLB SAE SWT Q ERR VDDS 0 csamp

CBL BL 0 {cbl}
CBLB BLB 0 {cbl}
VSETA BLSET VDDS DC {dv/2 - abs(dv)/2}
VSETB BLBSET VDDS DC {-dv/2 - abs(dv)/2}
SBL BL BLSET PRE 0 swset
SBLB BLB BLBSET PRE 0 swset
.model swset sw vt=0.5 vh=0.1 ron=100 roff=1e15

VDDS VDDS 0 {vdd}
VPRE PRE 0 PWL(0 1 {t_rel} 1 {t_rel+t_edge} 0)
VSAE SAE 0 PWL(0 0 {t_sae1} 0 {t_sae1+t_edge} {vdd} {t_sae1+t_hi} {vdd} {t_sae1+t_hi+t_edge} 0
+ {t_sae2} 0 {t_sae2+t_edge} {vdd} {t_sae2+t_hi} {vdd} {t_sae2+t_hi+t_edge} 0)
VSWT SWT 0 PWL(0 0 {t_swt} 0 {t_swt+t_edge} {vdd})
BD DIFF 0 V = v(bl) - v(blb)

.control
tran 100p 16.4n
meas tran d0 find v(diff) at=0.35n
let t_swt = 4.4e-9 + TGAP
let t_sae2 = t_swt + 2.5e-9
meas tran d1 find v(diff) at=$&t_swt
meas tran d2 find v(diff) at=$&t_sae2
meas tran t_saei when v(xdut.saei)=0.5 fall=1
let d0_mv = d0 * 1000
let d1_mv = d1 * 1000
let d2_mv = d2 * 1000
let t_saei_fall_ns = (t_saei - 4.41e-9) * 1e9
print d0_mv d1_mv d2_mv t_saei_fall_ns
.endc
.end
