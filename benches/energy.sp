* energy: energy drawn from VDDS by csamp over one cross-sensed read, idle current removed
* Each run makes two whole CS reads on floating 30 fF bitlines: a first read, which leaves both capture
* latches, Q and ERR in a defined state (a DC operating point can leave a bistable latch at its
* metastable point, whose crowbar current would then read as idle current), then the measured read.
* A read: bitlines set by bench switches (one at VDD, the other dv = 100 mV below) from a supply of
* their own, VBLS, not VDDS, then left floating; SAE pulse with SWT = 0 (decision 1); SAE low; SWT
* rises (swap); SAE pulse (decision 2); SAE low; SWT falls (swap back). Q and ERR are unloaded.
* Data (1: BL high, 0: BLB high) of the first and the measured read in runs 0 to 3:
*   0: 0 then 1, 1: 1 then 0 (data changes: both capture latches flip); 2: 1 then 1, 3: 0 then 0
* Energy of the measured read, from SAE rising (50%) to t_back after SWT falls:
*   E = VDDS * (charge drawn from VDDS over the read - I_quiet * its duration)
* I_quiet is the mean VDDS current over t_quiet = 10 ns that starts t_wait = 6 ns after the read's
* window ends (SAE = SWT = 0, captures settled). It is still falling there (subthreshold settling of
* the read's nodes: tens of nA at tt, 27 C, against under 3 nA of DC idle current), so it overstates
* the leakage; I_quiet times the 18 ns read is under 3 fJ at tt. A crowbar through a capture latch
* left half-way would show as uA, and as a difference between runs 0 and 1, whose captures hold
* opposite values.
* Printed, in fJ unless named otherwise:
*   e_read_fj        the largest of the four measured reads (the row's figure)
*   e_chg_d1_fj e_chg_d0_fj e_same_d1_fj e_same_d0_fj   the measured reads of runs 0, 1, 2, 3
*   e_sae1_fj e_sae1_fall_fj e_swap_fj e_sae2_fj e_sae2_fall_fj e_swap_back_fj   run 0 by phase,
*                    each from one control edge (50%) to the next; their sum is e_chg_d1_fj
*   e_same_sae1_fj ... e_same_swap_back_fj   the same for run 2
*   e_tail_fj        run 0, from the end of the window to the quiet interval, idle removed: near 0
*                    when the window holds the whole read
*   i_quiet_na i_quiet_d0_na i_quiet_same_d1_na i_quiet_same_d0_na   I_quiet of runs 0, 1, 2, 3
*   reads_wrong      measured reads with Q not the data or ERR high (0 expected: 100 mV is where the
*                    err_clear row wants ERR low at every sample). At 30 mV, the dv of this bench
*                    before csamp_hys lifted the ERR band, two of the four reads at tt, 27 and 85 C
*                    ended with ERR high and read as flagged reads, not clean ones.
* Timing as benches/offset.sp but for the swap (SAE high 4.0 ns, SWT 1.5 ns after SAE falls, second
* pulse 2.5 ns later: at tt the swap ends within 1 ns, where the offset and cs benches give 3.5 ns for
* sf, -40 C); SWT falls 1.5 ns after the second pulse and the window ends 4.0 ns later: at tt csamp has
* settled within it (e_tail_fj shows what the window leaves out).
* Integration is ngspice's trapezoidal default; the charge is integ(i(vdds)), the trapezoid sum over
* the time points, which is the charge of the trapezoidal companion models. These ring on the
* capacitors between the ideal SAE and SWT sources and VDDS: i(vdds) alternates by a few uA from time
* point to time point, which cancels in each whole step. Hence the quiet interval starts and ends on
* time points; an interpolated phase edge moves a phase by well under 1 fJ. tran's first argument is
* 50 ps; at 25 ps e_read_fj moved by 0.1% (tt, 27 C, on the extracted csamp of commit 2c7ea5f and on
* its what-if copy with the changes of issue 6).

.param cbl=30f dv=100m
.param t_rel=0.2n t_edge=20p t_sae1=0.4n t_hi=4.0n t_gap=1.5n t_lo=2.5n
.param t_swt={t_sae1+t_hi+t_gap} t_sae2={t_swt+t_lo} t_swb={t_sae2+t_hi+t_gap}
* The measured read starts t_read after the first; its bitlines are set from t_read - 1 ns.
.param t_read=20n t_set={t_read-1n}

XDUT BL BLB SAE SWT Q ERR VDDS 0 csamp

CBL BL 0 {cbl}
CBLB BLB 0 {cbl}
* The bitlines are set from VBLS (the column's VDD), so that their charge is not counted as VDDS's.
* Set sources hang from VBLS, so the control block moves them by alter without knowing vdd.
VBLS BLS 0 {vdd}
VSETA0 BLSET0 BLS DC {-dv}
VSETB0 BLBSET0 BLS DC 0
VSETA1 BLSET1 BLS DC 0
VSETB1 BLBSET1 BLS DC {-dv}
SBL0 BL BLSET0 PRE0 0 swset
SBLB0 BLB BLBSET0 PRE0 0 swset
SBL1 BL BLSET1 PRE1 0 swset
SBLB1 BLB BLBSET1 PRE1 0 swset
.model swset sw vt=0.5 vh=0.1 ron=100 roff=1e15

VDDS VDDS 0 {vdd}
VPRE0 PRE0 0 PWL(0 1 {t_rel} 1 {t_rel+t_edge} 0)
VPRE1 PRE1 0 PWL(0 0 {t_set} 0 {t_set+t_edge} 1 {t_read+t_rel} 1 {t_read+t_rel+t_edge} 0)
VSAE SAE 0 PWL(0 0 {t_sae1} 0 {t_sae1+t_edge} {vdd} {t_sae1+t_hi} {vdd} {t_sae1+t_hi+t_edge} 0
+ {t_sae2} 0 {t_sae2+t_edge} {vdd} {t_sae2+t_hi} {vdd} {t_sae2+t_hi+t_edge} 0
+ {t_read+t_sae1} 0 {t_read+t_sae1+t_edge} {vdd} {t_read+t_sae1+t_hi} {vdd} {t_read+t_sae1+t_hi+t_edge} 0
+ {t_read+t_sae2} 0 {t_read+t_sae2+t_edge} {vdd} {t_read+t_sae2+t_hi} {vdd} {t_read+t_sae2+t_hi+t_edge} 0)
VSWT SWT 0 PWL(0 0 {t_swt} 0 {t_swt+t_edge} {vdd} {t_swb} {vdd} {t_swb+t_edge} 0
+ {t_read+t_swt} 0 {t_read+t_swt+t_edge} {vdd} {t_read+t_swb} {vdd} {t_read+t_swb+t_edge} 0)


.control
* Window end after SWT falls, wait before the quiet interval, its length, and the run's end, in s.
let t_back = 4e-9
let t_wait = 6e-9
let t_quiet = 10e-9
let t_stop = 56e-9
set t_stop = $&t_stop
* The set offset |dV|, as the netlist gives it (the measured read's BLB).
let dvv = -@vsetb1[dc]
let wrong = 0
* Runs 0 to 3; data of the first and of the measured read (1: BL high, -1: BLB high):
* 0: -1 then 1, 1: 1 then -1 (data changes); 2: 1 then 1, 3: -1 then -1 (the same data again).
let n = 0
repeat 4
  let df = -1
  let dm = 1
  if n eq 1
    let df = 1
    let dm = -1
  end
  if n eq 2
    let df = 1
  end
  if n eq 3
    let dm = -1
  end
  let a0 = -dvv * (1 - df) / 2
  let b0 = -dvv * (1 + df) / 2
  let a1 = -dvv * (1 - dm) / 2
  let b1 = -dvv * (1 + dm) / 2
  alter @vseta0[dc] = $&a0
  alter @vsetb0[dc] = $&b0
  alter @vseta1[dc] = $&a1
  alter @vsetb1[dc] = $&b1
  tran 50p $t_stop
  * Phase edges are read off the stimulus at 50% of VDDS: the measured read's SAE rises and falls
  * 3 and 4, its SWT rise and fall 2.
  let vs = v(vdds)[0]
  let vh = vs / 2
  meas tran ta when v(sae)=$&vh rise=3
  meas tran tb when v(sae)=$&vh fall=3
  meas tran tc when v(swt)=$&vh rise=2
  meas tran td when v(sae)=$&vh rise=4
  meas tran te when v(sae)=$&vh fall=4
  meas tran tf when v(swt)=$&vh fall=2
  let tg = tf + t_back
  let tw = tg + t_wait
  * Charge drawn from VDDS since t = 0 (trapezoidal sum, the companion model's own), read at each
  * phase edge; i(vdds) is the current into the source's + node, negative while VDDS supplies csamp.
  let qc = -integ(i(vdds))
  meas tran qa find qc at=$&ta
  meas tran qb find qc at=$&tb
  meas tran qc_c find qc at=$&tc
  meas tran qd find qc at=$&td
  meas tran qe find qc at=$&te
  meas tran qf find qc at=$&tf
  meas tran qg find qc at=$&tg
  meas tran qw find qc at=$&tw
  * The quiet interval starts and ends on time points: trapezoidal ringing alternates in sign from
  * point to point and cancels in each whole step, but not in a step cut by an interpolated end.
  let k0 = floor(mean(time lt tw) * length(time) + 0.5)
  let k1 = floor(mean(time lt tw + t_quiet) * length(time) + 0.5)
  let ii = (qc[k1] - qc[k0]) / (time[k1] - time[k0])
  meas tran qv find v(q) at=$&tg
  meas tran ev find v(err) at=$&tg
  let eab = vs * (qb - qa - ii * (tb - ta)) * 1e15
  let ebc = vs * (qc_c - qb - ii * (tc - tb)) * 1e15
  let ecd = vs * (qd - qc_c - ii * (td - tc)) * 1e15
  let ede = vs * (qe - qd - ii * (te - td)) * 1e15
  let eef = vs * (qf - qe - ii * (tf - te)) * 1e15
  let efg = vs * (qg - qf - ii * (tg - tf)) * 1e15
  let egi = vs * (qw - qg - ii * (tw - tg)) * 1e15
  let eread = eab + ebc + ecd + ede + eef + efg
  let ina = ii * 1e9
  * A wrong read: Q not the measured data, or ERR high.
  let qd = (1 + dm) / 2
  if abs(qv / vs - qd) > 0.5
    let wrong = wrong + 1
  end
  if ev / vs > 0.5
    let wrong = wrong + 1
  end
  * Each run's figures leave the plot as shell variables, since the next tran starts a new plot.
  if n eq 0
    set e_r0 = $&eread
    set i_r0 = $&ina
    set p0_ab = $&eab
    set p0_bc = $&ebc
    set p0_cd = $&ecd
    set p0_de = $&ede
    set p0_ef = $&eef
    set p0_fg = $&efg
    set p0_gi = $&egi
  end
  if n eq 1
    set e_r1 = $&eread
    set i_r1 = $&ina
  end
  if n eq 2
    set e_r2 = $&eread
    set i_r2 = $&ina
    set p2_ab = $&eab
    set p2_bc = $&ebc
    set p2_cd = $&ecd
    set p2_de = $&ede
    set p2_ef = $&eef
    set p2_fg = $&efg
  end
  if n eq 3
    set e_r3 = $&eread
    set i_r3 = $&ina
  end
  set n_wrong = $&wrong
  let n = n + 1
end

let e_chg_d1_fj = $e_r0
let e_chg_d0_fj = $e_r1
let e_same_d1_fj = $e_r2
let e_same_d0_fj = $e_r3
let e_read_fj = e_chg_d1_fj
if e_chg_d0_fj > e_read_fj
  let e_read_fj = e_chg_d0_fj
end
if e_same_d1_fj > e_read_fj
  let e_read_fj = e_same_d1_fj
end
if e_same_d0_fj > e_read_fj
  let e_read_fj = e_same_d0_fj
end
let e_sae1_fj = $p0_ab
let e_sae1_fall_fj = $p0_bc
let e_swap_fj = $p0_cd
let e_sae2_fj = $p0_de
let e_sae2_fall_fj = $p0_ef
let e_swap_back_fj = $p0_fg
let e_tail_fj = $p0_gi
let e_same_sae1_fj = $p2_ab
let e_same_sae1_fall_fj = $p2_bc
let e_same_swap_fj = $p2_cd
let e_same_sae2_fj = $p2_de
let e_same_sae2_fall_fj = $p2_ef
let e_same_swap_back_fj = $p2_fg
let i_quiet_na = $i_r0
let i_quiet_d0_na = $i_r1
let i_quiet_same_d1_na = $i_r2
let i_quiet_same_d0_na = $i_r3
let reads_wrong = $n_wrong
print e_read_fj e_chg_d1_fj e_chg_d0_fj e_same_d1_fj e_same_d0_fj
print e_sae1_fj e_sae1_fall_fj e_swap_fj e_sae2_fj e_sae2_fall_fj e_swap_back_fj e_tail_fj
print e_same_sae1_fj e_same_sae1_fall_fj e_same_swap_fj e_same_sae2_fj e_same_sae2_fall_fj e_same_swap_back_fj
print i_quiet_na i_quiet_d0_na i_quiet_same_d1_na i_quiet_same_d0_na reads_wrong
.endc
.end
