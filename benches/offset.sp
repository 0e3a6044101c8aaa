* offset: trip points, ERR band, kept fraction and lift of csamp in the real cross-sensed sequence
* One run is one mismatch sample. BL and BLB are set (one at VDDS, the other at VDDS - |dV|) through
* bench switches that open at t_rel; then the bitlines float on 30 fF each and csamp runs one CS
* operation: SAE pulse with SWT = 0 (decision 1, captured as Q), SWT rises, SAE pulse with SWT = 1
* (decision 2). dV = V(BL) - V(BLB) as set, before decision 1. Decisions are in data terms (1: BL
* read high), so ERR = 1 where they differ or where one is unresolved.
*
* Figures (mV at the bitlines, dV terms):
*   vos_mv     T1, the dV where decision 1 flips (Q = 1 above it); the offset row's figure.
*   err_lo_mv, err_hi_mv   the edges of the flagged band: ERR is high between them and low beyond.
*              Below T1 decision 1 is 0, so ERR there is decision 2; above T1 it is NOT decision 2.
*              Each edge is a flip of decision 2 as ERR shows it (an unresolved decision included),
*              or T1 itself (within 0.5 mV) where ERR is low right next to T1 on that side.
*   t2_mv      T2, the edge on the side of T1 that holds the line -T1/keep (below T1 when T1 >= 0,
*              above it when T1 < 0), where that side holds part of the band; otherwise the other
*              side's edge (the band then does not hold 0), or T1 when neither side holds any.
*              With the lift, T2 lies about hys_mv/keep further out than -T1/keep.
*   dt12_mv    T2 - T1.
*   keep       g, the fraction of the bitline differential that one CS operation leaves: the slope
*              of V(BL) - V(BLB) at t_kp (the end of the second SAE pulse) against dV, from two dV
*              of one sign on each side (+50 and +80 mV, -50 and -80 mV); the mean of the two
*              slopes. A side whose +-50 mV point lies less than 10 mV past the band's edge is
*              measured again 10 and 40 mV past that edge, so that both points of a side carry
*              the same two decisions.
*   hys_mv     the lift h at t_kp: half of (the intercept at dV = 0 of the negative side's keep line
*              minus that of the positive side's). After a swapped operation V(BL) - V(BLB) is
*              keep * dV - h where decision 1 is 1 and keep * dV + h where it is 0, plus a part common
*              to both sides (kickback, injection) that the difference removes. At keep's points both
*              decisions agree with the sign of dV, so h is csamp_hys's lift less any residue that
*              decision 2 leaves towards its own side at t_kp.
*
* Searches: each probe is one transient from t = 0 at one dV. A search brackets its flip, moves the
* bracket outwards by its own width and then by twice as much each time until it holds the flip,
* and bisects to a bracket of 0.5 mV or less; the figure is the bracket's middle.
*   T1          Q at t_rd1 (decision 1 alone); window -128..+128 mV; first bracket -4..+4 mV.
*   band edges  ERR at t_rd2 (the whole operation); one search below T1, one above, each over
*               500 mV from T1; first the side that holds the line -T1/keep. Each starts with one
*               probe at the flip that the keep lines predict, then a 4 mV bracket on the side
*               that probe points to: decision 2 is taken to flip where V(BL) - V(BLB) at t_kp on
*               that side's keep line reaches a level th, -T1 for the first side and the level at
*               the first side's edge for the second. Where no flip is predicted on a side (or one
*               within 1 mV of T1), the first bracket is the 0.5 mV next to T1. The prediction only
*               orders the probes; the figures come from the bisection.
* A run FAILS (an 'Error:' line names the figure and its window, and ngspice exits with code 1) when
* T1 reaches its +-128 mV window; T2 lies more than 400 mV from T1 (the T2 window, so that the
* search covers 100 mV past T2); on a side where T1 is the outer trip point, ERR is still high
* 100 mV past T1 (the ERR window: 100 mV past the outer trip point on each side); or a band edge
* reaches the end of its 500 mV search. The figures are printed before, for the designer.
*
* Timing, at every corner: SAE high for 4.0 ns from 0.4 ns; SWT rises 1.5 ns after SAE falls; the
* second SAE pulse starts 3.5 ns later and ends at 13.42 ns. Q of decision 1 alone is read at
* t_rd1 = 8.42 ns (4.0 ns after the first pulse ends), keep's differential at t_kp = 13.42 ns (the
* end of the second pulse, before the ERR wait can add 85 C leakage), Q and ERR of the operation at
* t_rd2 = 18.4 ns (4.98 ns after the second pulse ends). The 3.5 ns from SWT to the second pulse:
* on the extracted layout at sf, -40 C G_STR (through pfet_01v8) passes 90% of VDD 3.4 to 3.6 ns
* after SWT rises, G_SWP falls after it, and the lift gate (KA or KB, passed from G_STR; its sign
* comes from D1, buffered from A1, the capture latch of decision 1) passes 50% at 3.4 to 4.2 ns and
* 90% at 4.0 to 4.5 ns, after the second pulse has started (benches/cs.sp with flip = 1, sample 1,
* its first five reads, on the extracted csamp of commit 883a813): decision 2 sees part of the
* lift. With 2.5 ns, one sample in 30 of issue 6's csamp took decision 2 before the crossed pair was
* on. The capture latches, Q and ERR are restored by pfet_01v8, which at ss and sf, -40 C and 1.0 V conducts
* about 4 uA per um. Load: Q and ERR each drive one sky130_fd_sc_hd__inv_1 input (its two devices at
* that cell's sizes) and cload of wire, as in benches/cs.sp. This bench with both reads 4 ns later
* (d_rd1 = 8 ns, d_rd2 = 8.98 ns) gave the same figures at ss and sf, -40 C (nominal) on the
* extracted csamp of issue 15.
* Accuracy: reltol = 1e-4 and tran's first argument (the step bound) 100 ps. At ngspice's default
* reltol of 1e-3, T1 of tt, 27 C, sample 1 on the extracted csamp of issue 6 read 4.75, 2.75 and
* 1.75 mV at 100, 50 and 25 ps; at 1e-4 and 100 ps it read 1.75 mV, as at the default and 10 ps,
* in 12.3 s of CPU against 10.4 s. Half the step moves T1 by less than the 0.5 mV resolution and keep
* by under 1% (checked after each sign-off run, tests/after_signoff).

.option reltol=1e-4
.param cbl=30f cload=5f
.param t_rel=0.2n t_edge=20p t_sae1=0.4n t_hi=4.0n t_gap=1.5n t_lo=3.5n
.param t_swt={t_sae1+t_hi+t_gap} t_sae2={t_swt+t_lo}
.param d_rd1=4.0n d_rd2=4.98n
.csparam t_rd1={t_sae1+t_hi+t_edge+d_rd1}
.csparam t_kp={t_sae2+t_hi+t_edge}
.csparam t_rd2={t_sae2+t_hi+t_edge+d_rd2}

XDUT BL BLB SAE SWT Q ERR VDDS 0 csamp

* The column's load on Q and ERR, as in benches/cs.sp: one sky130_fd_sc_hd__inv_1 input each (the
* two devices at that cell's sizes, on a VDD of their own) and cload of wire.
VDDL VDDL 0 {vdd}
XLQN QL Q 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XLQP QL Q VDDL VDDL sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
CLQ Q 0 {cload}
XLEN EL ERR 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XLEP EL ERR VDDL VDDL sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
CLE ERR 0 {cload}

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
* A probe's results leave the plot as shell variables, since 'destroy all' frees each plot's
* vectors; every 'let' of the searches' state comes after 'destroy all' (it lands in 'const').
* Comparisons use gt/lt/ge/le: '<' and '>' read as redirections in some commands.
let res = 0.0005
let fail = 0

* --- keep and hys_mv, first pass: V(BL) - V(BLB) at t_kp for dV = +50, +80, -50, -80 mV --------
let kx = vector(4)
let kx[0] = 0.05
let kx[1] = 0.08
let kx[2] = -0.05
let kx[3] = -0.08
let kd = vector(4)
let kk = 0
repeat 4
  let x = kx[kk]
  if x ge 0
    alter @vseta[dc] = 0
    alter @vsetb[dc] = -x
  else
    alter @vseta[dc] = x
    alter @vsetb[dc] = 0
  end
  tran 100p $&t_kp
  let n = length(time) - 1
  let dvv = v(bl)[n] - v(blb)[n]
  set dvs = $&dvv
  destroy all
  let kd[kk] = $dvs
  let kk = kk + 1
end
let gp = (kd[1] - kd[0]) / (kx[1] - kx[0])
let gn = (kd[3] - kd[2]) / (kx[3] - kx[2])
let bp = kd[0] - gp * kx[0]
let bn = kd[2] - gn * kx[2]

* --- the three searches: T1, then the side of T1 that holds the line -T1/keep, then the other ---
* ks = 0 T1, ks = 1 below T1, ks = 2 above T1. Each finds X with 'cond' true below X and false
* above it, inside [xmin, xmax]; the window ends are taken as true (xmin) and false (xmax) without
* a probe. cond: ks = 0 Q low; ks = 1 ERR low; ks = 2 ERR high.
* Prediction of a side's flip: decision 2 flips where V(BL) - V(BLB) at t_kp, on that side's keep
* line, reaches a level th that both sides share: first taken as -T1 (the latch's own trip point,
* swapped), then as the level at the first side's flip when that side holds a band.
let t1 = 0
let elo = 0
let ehi = 0
let band_lo = 0
let band_hi = 0
let line_lo = 1
let th = 0
let step = 0
repeat 3
  let ks = 0
  if step gt 0.5
    let ks = 1 + (step eq 1) * (1 - line_lo) + (step eq 2) * line_lo
  end
  let phase0 = 0
  if ks eq 0
    let xmin = -0.128
    let xmax = 0.128
    let xp = 0
    let w = 0.004
    let tstop = t_rd1
  else
    let tstop = t_rd2
    let w = 0.004
    if ks eq 1
      let xmin = t1 - 0.5
      let xmax = t1
      let xp = t1
      if gn gt 0.05
        let xp = (th - bn) / gn
      end
      let near = xp ge t1 - 0.001
    else
      let xmin = t1
      let xmax = t1 + 0.5
      let xp = t1
      if gp gt 0.05
        let xp = (th - bp) / gp
      end
      let near = xp le t1 + 0.001
    end
    * A predicted flip is probed first, then 4 mV to the side its result points to. Where none is
    * predicted on this side (or one within 1 mV of T1), the bracket is the 0.5 mV next to T1.
    let phase0 = 3
    if near gt 0.5
      let xp = t1
      let w = res / 2
      let phase0 = 0
    end
    if xp lt xmin + w
      let xp = xmin + w
    end
    if xp gt xmax - w
      let xp = xmax - w
    end
  end
  let lo = xp - w
  if lo lt xmin
    let lo = xmin
  end
  if lo gt xmax - 2 * w
    let lo = xmax - 2 * w
  end
  let hi = lo + 2 * w
  * A bracket that misses moves by its own width, then by twice as much each time.
  let grow = 2 * w
  * phase 3 probes the predicted flip, phase 0 probes hi until cond is false there, phase 1
  * probes lo until cond is true there, phase 2 bisects; a window end is never probed.
  let lo_known = lo le xmin
  let phase = phase0
  let seen = 0
  let done = 0
  while done lt 0.5
    if phase eq 0
      if hi ge xmax
        let phase = 1
      end
    end
    if phase eq 1
      if lo_known gt 0.5
        let phase = 2
      end
    end
    if phase eq 2 and (hi - lo) le res + 1e-9
      let done = 1
    else
      let x = (lo + hi) / 2
      if phase eq 0
        let x = hi
      end
      if phase eq 1
        let x = lo
      end
      if phase eq 3
        let x = xp
      end
      if x ge 0
        alter @vseta[dc] = 0
        alter @vsetb[dc] = -x
      else
        alter @vseta[dc] = x
        alter @vsetb[dc] = 0
      end
      tran 100p $&tstop
      let n = length(time) - 1
      let qv = v(q)[n] / v(vdds)[n]
      let ev = v(err)[n] / v(vdds)[n]
      set qs = $&qv
      set es = $&ev
      destroy all
      let qb = $qs gt 0.5
      let eb = $es gt 0.5
      let cond = 1 - qb
      if ks eq 1
        let cond = 1 - eb
      end
      if ks eq 2
        let cond = eb
      end
      * 'seen' counts probes with ERR high beside T1: that side holds part of the band.
      let seen = seen + (ks gt 0.5) * eb
      if phase eq 3
        if cond gt 0.5
          let lo = xp
          let lo_known = 1
          let hi = xp + w
          let phase = 0
        else
          let hi = xp
          let lo = xp - w
          let lo_known = lo le xmin
          let phase = 1
        end
      else
        if phase eq 0
          if cond gt 0.5
            let lo = hi
            let lo_known = 1
            let hi = hi + grow
            let grow = 2 * grow
            if hi gt xmax
              let hi = xmax
            end
          else
            let phase = 1
          end
        else
          if phase eq 1
            if cond gt 0.5
              let lo_known = 1
            else
              let hi = lo
              let lo = lo - grow
              let grow = 2 * grow
              if lo le xmin
                let lo = xmin
                let lo_known = 1
              end
            end
          else
            if cond gt 0.5
              let lo = x
            else
              let hi = x
            end
          end
        end
      end
    end
  end
  let found = (lo + hi) / 2
  if ks eq 0
    let t1 = found
    * The line -T1/keep lies below T1 when T1 >= 0.
    let line_lo = t1 ge 0
    let th = -t1
    if lo le xmin or hi ge xmax
      echo "Error: offset: vos_mv reaches its window of +-128 mV"
      let fail = 1
    end
  end
  if ks eq 1
    let elo = found
    let band_lo = seen gt 0.5
    if band_lo gt 0.5
      let th = gn * elo + bn
    end
    if lo le xmin
      echo "Error: offset: err_lo_mv reaches the end of its 500 mV search below T1"
      let fail = 1
    end
  end
  if ks eq 2
    let ehi = found
    let band_hi = seen gt 0.5
    if band_hi gt 0.5
      let th = gp * ehi + bp
    end
    if hi ge xmax
      echo "Error: offset: err_hi_mv reaches the end of its 500 mV search above T1"
      let fail = 1
    end
  end
  let step = step + 1
end

* --- T2 and the windows --------------------------------------------------------------------------
let t2 = t1
if band_lo gt 0.5 and (line_lo gt 0.5 or band_hi lt 0.5)
  let t2 = elo
end
if band_hi gt 0.5 and (line_lo lt 0.5 or band_lo lt 0.5)
  let t2 = ehi
end
if abs(t2 - t1) gt 0.4
  echo "Error: offset: t2_mv lies more than 400 mV from T1, past its window"
  let fail = 1
end
* Where T1 is the outer trip point of a side, ERR must be low 100 mV past it.
if t2 ge t1 and t1 - elo ge 0.1
  echo "Error: offset: err_lo_mv: ERR still high 100 mV below T1, the end of its window"
  let fail = 1
end
if t2 le t1 and ehi - t1 ge 0.1
  echo "Error: offset: err_hi_mv: ERR still high 100 mV above T1, the end of its window"
  let fail = 1
end

* --- keep and hys_mv, second pass: a side whose points lie in the band moves past its edge -------
let kr = vector(4) * 0
if kx[0] lt ehi + 0.01
  let kx[0] = ehi + 0.01
  let kx[1] = ehi + 0.04
  let kr[0] = 1
  let kr[1] = 1
end
if kx[2] gt elo - 0.01
  let kx[2] = elo - 0.01
  let kx[3] = elo - 0.04
  let kr[2] = 1
  let kr[3] = 1
end
let kk = 0
repeat 4
  if kr[kk] gt 0.5
    let x = kx[kk]
    if x ge 0
      alter @vseta[dc] = 0
      alter @vsetb[dc] = -x
    else
      alter @vseta[dc] = x
      alter @vsetb[dc] = 0
    end
    tran 100p $&t_kp
    let n = length(time) - 1
    let dvv = v(bl)[n] - v(blb)[n]
    set dvs = $&dvv
    destroy all
    let kd[kk] = $dvs
  end
  let kk = kk + 1
end
let gp = (kd[1] - kd[0]) / (kx[1] - kx[0])
let gn = (kd[3] - kd[2]) / (kx[3] - kx[2])
let bp = kd[0] - gp * kx[0]
let bn = kd[2] - gn * kx[2]

let vos_mv = t1 * 1000
let t2_mv = t2 * 1000
let dt12_mv = (t2 - t1) * 1000
let keep = (gp + gn) / 2
let hys_mv = (bn - bp) / 2 * 1000
let err_lo_mv = elo * 1000
let err_hi_mv = ehi * 1000
print vos_mv t2_mv dt12_mv keep hys_mv err_lo_mv err_hi_mv
if fail gt 0.5
  quit 1
end
.endc
.end
