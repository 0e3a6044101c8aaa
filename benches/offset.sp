* offset: both trip points of csamp in the real cross-sensed sequence, on floating 30 fF bitlines
* One run is one mismatch sample. BL and BLB are set (one at VDDS, the other at VDDS - |dV|) through
* bench switches that open at t_rel; then the bitlines float on 30 fF each and csamp runs a CS operation:
* SAE pulse with SWT = 0 (decision 1, captured as Q), SWT rises, SAE pulse with SWT = 1 (decision 2).
* Successive approximation over dV finds, each to 0.5 mV or better:
*   vos_mv     T1, the dV (BL - BLB) where decision 1 flips: 9 steps over +-128 mV, decision 1 alone
*   t2_mv      T2, the dV (before decision 1) where decision 2 flips, decision 2 = Q xor ERR:
*              8 steps over +-48 mV around -1.25 T1 (T2 near -T1 / k); in the sign-off run of
*              docs/datasheet.md no sample ended within 0.5 mV of that window's edges
*   keep       g, the fraction of the bitline differential left after one CS operation, from +50 mV
*              and -50 mV, so that a disturbance common to both cancels
*   err_lo_mv, err_hi_mv   the dV on each side beyond which ERR stays low: 4 steps over 8 mV outwards
*              from the outer trip point; a decision still unresolved at the end of its SAE pulse
*              raises ERR, so these lie at or just outside T1 and T2
*   dt12_mv    T2 - T1
* Timing, at every corner: SAE high for 4.0 ns from 0.4 ns; SWT rises 1.5 ns after SAE falls; the
* second SAE pulse starts 2.5 ns later. Q is read 4.0 ns after the first pulse (t_one), Q and ERR
* 4.0 ns after the second (t_all): the capture latches and ERR are restored by pfet_01v8, which at
* ss and sf, -40 C and 1.0 V conducts a few uA per um, so they settle late there.
* tran's first argument is 100 ps (the step bound): half of it moves T1 by less than the 0.5 mV
* resolution and keep by under 1% (checked after each sign-off run, tests/after_signoff).

.param cbl=30f
.param t_rel=0.2n t_edge=20p t_sae1=0.4n t_hi=4.0n t_gap=1.5n t_lo=2.5n
.param t_swt={t_sae1+t_hi+t_gap} t_sae2={t_swt+t_lo}

XDUT BL BLB SAE SWT Q ERR VDDS 0 csamp

CBL BL 0 {cbl}
CBLB BLB 0 {cbl}
* Set sources hang from VDDS, so the control block moves them by alter without knowing vdd.
VSETA BLSET VDDS DC 0
VSETB BLBSET VDDS DC 0
SBL BL BLSET PRE 0 swset
SBLB BLB BLBSET PRE 0 swset
.model swset sw vt=0.5 vh=0.1 ron=100 roff=1e15

VDDS VDDS 0 {vdd}
VPRE PRE 0 PWL(0 1 {t_rel} 1 {t_rel+t_edge} 0)
VSAE SAE 0 PWL(0 0 {t_sae1} 0 {t_sae1+t_edge} {vdd} {t_sae1+t_hi} {vdd} {t_sae1+t_hi+t_edge} 0
+ {t_sae2} 0 {t_sae2+t_edge} {vdd} {t_sae2+t_hi} {vdd} {t_sae2+t_hi+t_edge} 0)
VSWT SWT 0 PWL(0 0 {t_swt} 0 {t_swt+t_edge} {vdd})

.control
* Ends of the sequence, in s: decision 1 captured; the whole CS operation.
let t_one = 8.4e-9
let t_all = 16.4e-9
* A step's results leave the plot as shell variables, since 'destroy all' frees each plot's vectors.

* T1: decision 1 alone. Decision 1 = 1 (BL read high) when dV > T1.
let lo = -0.128
let hi = 0.128
repeat 9
  let x = (lo + hi) / 2
  if x ge 0
    alter @vseta[dc] = 0
    alter @vsetb[dc] = -x
  else
    alter @vseta[dc] = x
    alter @vsetb[dc] = 0
  end
  tran 100p $&t_one
  let n = length(time) - 1
  let q1v = v(q)[n] / v(vdds)[n]
  set q1 = $&q1v
  destroy all
  if $q1 > 0.5
    let hi = x
  else
    let lo = x
  end
end
let t1 = (lo + hi) / 2

* T2: decision 2 of the whole operation, referred to dV before decision 1.
let lo = -1.25 * t1 - 0.048
let hi = -1.25 * t1 + 0.048
repeat 8
  let x = (lo + hi) / 2
  if x ge 0
    alter @vseta[dc] = 0
    alter @vsetb[dc] = -x
  else
    alter @vseta[dc] = x
    alter @vsetb[dc] = 0
  end
  tran 100p $&t_all
  let n = length(time) - 1
  let q1v = v(q)[n] / v(vdds)[n]
  set q1 = $&q1v
  let e1v = v(err)[n] / v(vdds)[n]
  set e1 = $&e1v
  destroy all
  let d2 = 0
  if $q1 > 0.5
    let d2 = 1
  end
  if $e1 > 0.5
    let d2 = 1 - d2
  end
  if d2 > 0.5
    let hi = x
  else
    let lo = x
  end
end
let t2 = (lo + hi) / 2

* g: the bitline differential after one operation, from +50 mV and from -50 mV.
let x = 0.05
if x ge 0
  alter @vseta[dc] = 0
  alter @vsetb[dc] = -x
else
  alter @vseta[dc] = x
  alter @vsetb[dc] = 0
end
tran 100p $&t_all
let n = length(time) - 1
let dvpv = v(bl)[n] - v(blb)[n]
set dvp = $&dvpv
destroy all
let x = -0.05
if x ge 0
  alter @vseta[dc] = 0
  alter @vsetb[dc] = -x
else
  alter @vseta[dc] = x
  alter @vsetb[dc] = 0
end
tran 100p $&t_all
let n = length(time) - 1
let dvnv = v(bl)[n] - v(blb)[n]
set dvn = $&dvnv
destroy all
let g = ($dvp - $dvn) / 0.1

* ERR edges: outwards from the outer trip point on each side, ERR high moves the search outwards.
let top = t1
let bot = t2
if t2 > t1
  let top = t2
  let bot = t1
end
let lo = top
let hi = top + 0.008
repeat 4
  let x = (lo + hi) / 2
  if x ge 0
    alter @vseta[dc] = 0
    alter @vsetb[dc] = -x
  else
    alter @vseta[dc] = x
    alter @vsetb[dc] = 0
  end
  tran 100p $&t_all
  let n = length(time) - 1
  let e1v = v(err)[n] / v(vdds)[n]
  set e1 = $&e1v
  destroy all
  if $e1 > 0.5
    let lo = x
  else
    let hi = x
  end
end
let ehi = (lo + hi) / 2
let lo = bot - 0.008
let hi = bot
repeat 4
  let x = (lo + hi) / 2
  if x ge 0
    alter @vseta[dc] = 0
    alter @vsetb[dc] = -x
  else
    alter @vseta[dc] = x
    alter @vsetb[dc] = 0
  end
  tran 100p $&t_all
  let n = length(time) - 1
  let e1v = v(err)[n] / v(vdds)[n]
  set e1 = $&e1v
  destroy all
  if $e1 > 0.5
    let hi = x
  else
    let lo = x
  end
end
let elo = (lo + hi) / 2

let vos_mv = t1 * 1000
let t2_mv = t2 * 1000
let dt12_mv = (t2 - t1) * 1000
let keep = g
let err_lo_mv = elo * 1000
let err_hi_mv = ehi * 1000
print vos_mv t2_mv dt12_mv keep err_lo_mv err_hi_mv
.endc
.end
