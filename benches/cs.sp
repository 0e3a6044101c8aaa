* cs: the ERR sweep, |dV| = 0 to 100 mV in 2 mV steps for both data values, one CS operation a read
* One run is one mismatch sample. One transient runs CS operations back to back, each on freshly set,
* floating 30 fF bitlines: a first one that brings the captures from the DC point to an operated
* state (BL low by 100 mV; not counted), then the sweep's reads k = 0 .. 101 with |dV| = 2 mV x
* floor(k / 2); even k write data 1 (BL high by |dV|), odd k data 0 (BLB high).
*   flip = 0  the reads follow one another, so each follows one of the other data value at the same
*             |dV| (102 reads; the specification's rows).
*   flip = 1  each read follows a read of the other data value at |dV| = 100 mV, as random data gives,
*             so that Q and ERR must swing before every read (204 reads, the project's rows).
* Load: Q and ERR each drive one sky130_fd_sc_hd__inv_1 input, drawn here as that cell's netlist
* sizes its two devices (nfet_01v8 0.65 / 0.15 um, pfet_01v8_hvt 1.0 / 0.15 um, on a VDD of their
* own), and cload of wire: the column's next stage.
* An operation takes t_per (19.3 ns); within it:
*   0 .. t_rel      PRE high: bench switches hold BL and BLB at their set values (the previous
*                   operation's swap back and the removal of its hysteresis lift end in here)
*   t_sae1          SAE pulse with SWT = 0, t_hi long (decision 1, captured in C1 = Q)
*   + t_gap         SWT rises (after SAEI and the C1 enable have fallen)
*   + t_lo          SAE pulse with SWT = 1, t_hi long (decision 2, captured in C2); ends at t_f2
*   t_f2 + t_gap    SWT falls (after the C2 enable has fallen)
*   t_f2 + t_q      Q and ERR sampled; the next operation starts (PRE rises)
* The set values step half an operation away from the set interval, while the bench switches are open.
* Timing, one for every corner, set by sf and ss at -40 C on the what-if csamp with the issue 6
* changes (nominal and seeds 1..10, event times from waveforms):
*   t_hi = 4.0 ns   the capture enables open 2.0 (ss) to 3.3 ns (sf) after SAE rises
*   t_gap = 1.5 ns  the capture enables close 1.0 to 1.3 ns after SAE falls
*   t_lo = 3.5 ns   the crossed switch pair's gate (G_SWP) falls through VDD / 2 up to 2.8 ns after SWT,
*                   and the hysteresis lift (KA, KB) follows G_STR (see offset.sp)
*   t_q = 5.8 ns    Q and ERR are read
* t_pad (default 0) delays SWT's fall and the next operation, t_late (default 0) the sampling: the
* settling checks (t_pad = 6 ns: nothing of the next operation nor SWT's fall precedes the sampling;
* with t_late = 3 ns: sampled 3 ns later) gave the counts of the default timing.
* Figures (every read counts, the preceding 100 mV reads of flip = 1 too):
*   wrong_without_err  reads whose Q differs from the data (Q = 1 reads BL high) while ERR is low
*   err_at_100mv       reads at |dV| = 100 mV (both data) with ERR high
*   points             the sweep's reads sampled (102 when the transient reached every sampling time)
*   dv_clear_mv        the smallest swept |dV| from which ERR is low at every larger swept |dV| for
*                      both data values, over the sweep's reads; 102 (one step past the sweep) when
*                      ERR is high at 100 mV
*   midrail_reads      reads whose Q or ERR lies between 0.2 and 0.8 VDD at the sampling time. Such a
*                      read is never clean: it counts in wrong_without_err, and as ERR high in
*                      err_at_100mv and dv_clear_mv. A read not sampled also counts as ERR high.
*   rail_margin_min_v  the smallest distance of a sampled Q or ERR from VDD / 2 (settling)
* Logic levels are decided at VDD / 2 (VDD read from VDDS).
* tran's first argument is 100 ps: the step bound, and the largest that holds the counts. 50 ps gave
* the same counts at the 15 points and 10 samples of sf and ss, -40 C, and dv_clear_mv one step (2 mV)
* apart, either way, at 8 of those 25 runs (25 ps agreed with 50 ps at 3 of them); 200 ps, 500 ps and
* 1 ns gave misses and dv_clear_mv tens of mV off at sf and ss, -40 C (step errors on the floating
* bitlines). Those runs were at ngspice's default reltol of 1e-3; the bench now sets 1e-4, as the
* offset bench does (whose T1 moved by up to 3 mV at 1e-3): on the extracted csamp of issue 6 at tt,
* 27 C and ss, -40 C, sample 1, dv_clear_mv read 40 and 36 mV at 1e-3 and 38 and 34 mV at 1e-4 (38
* again at 1e-4 and 50 ps, tt), with the same counts, in 37 to 59 s of CPU against 37 to 40 s.

.option reltol=1e-4
.param cbl=30f dv_step=2m
.param t_edge=20p t_rel=0.3n t_sae1=0.5n t_hi=4.0n t_gap=1.5n t_lo=3.5n t_q=5.8n
.param t_pad=0 t_late=0 flip=0 cload=5f
.param t_swt={t_sae1+t_hi+t_gap} t_sae2={t_swt+t_lo} t_f2={t_sae2+t_hi}
.param t_swf={t_f2+t_gap+t_pad} t_per={t_f2+t_q+t_pad} t_samp={t_f2+t_q+t_late}
.param n_rd={102*(1+flip)}
.csparam per_s={t_per} samp_s={t_samp} stop_s={n_rd*t_per+t_samp+1e-10} step_mv={dv_step*1000}
.csparam n_reads={n_rd} flip_on={flip}

XDUT BL BLB SAE SWT Q ERR VDDS 0 csamp

CBL BL 0 {cbl}
CBLB BLB 0 {cbl}
SBL BL BLSET PRE 0 swset
SBLB BLB BLBSET PRE 0 swset
.model swset sw vt=0.5 vh=0.1 ron=100 roff=1e15

* Set values, from VDDS: read j = rd(time) is numbered half a period early, so the values step while
* the bench switches are open. With flip = 1 the even j are the 100 mV reads and read j is the
* sweep's read k = floor(j / 2) when j is odd; with flip = 0 read j is k = j. Even k lowers BLB
* (data 1), odd k lowers BL (data 0); a 100 mV read lowers the other line. j = -1 is the first
* operation (BL low).
.func rd(t) {floor(t/t_per + 0.5) - 1}
.func odd(k) {k - 2*floor(k/2)}
.func kk(j) {flip > 0.5 ? floor(j/2) : j}
.func pre(j) {flip > 0.5 ? 1 - odd(j) : 0}
.func amt(j) {j < 0 ? 0.1 : (pre(j) > 0.5 ? 0.1 : dv_step*floor(kk(j)/2))}
.func lowbl(j) {j < 0 ? 1 : (pre(j) > 0.5 ? 1 - odd(kk(j)) : odd(kk(j)))}
BSETA BLSET VDDS V = -amt(rd(time)) * lowbl(rd(time))
BSETB BLBSET VDDS V = -amt(rd(time)) * (1 - lowbl(rd(time)))

* The column's load on Q and ERR (see the header).
VDDL VDDL 0 {vdd}
XLQN QL Q 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XLQP QL Q VDDL VDDL sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
CLQ Q 0 {cload}
XLEN EL ERR 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XLEP EL ERR VDDL VDDL sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
CLE ERR 0 {cload}

VDDS VDDS 0 {vdd}
* One period an operation, repeated (r=0). PRE starts high, so the DC point has set bitlines.
VPRE PRE 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+t_edge} 0 {t_per-t_edge} 0 {t_per} {vdd}) r=0
VSAE SAE 0 PWL(0 0 {t_sae1} 0 {t_sae1+t_edge} {vdd} {t_sae1+t_hi} {vdd} {t_sae1+t_hi+t_edge} 0
+ {t_sae2} 0 {t_sae2+t_edge} {vdd} {t_sae2+t_hi} {vdd} {t_sae2+t_hi+t_edge} 0 {t_per} 0) r=0
VSWT SWT 0 PWL(0 0 {t_swt} 0 {t_swt+t_edge} {vdd} {t_swf} {vdd} {t_swf+t_edge} 0 {t_per} 0) r=0

* KLU: the solver, not the accuracy; about 20% less CPU than the default sparse 1.3 here.
.options klu

.control
save q err vdds
tran 100p $&stop_s
* VDD and the transient's last time leave the plot as shell variables.
let vdv = v(vdds)[0]
set vds = $&vdv
let tlv = time[length(time) - 1]
set tls = $&tlv
* Q and ERR of every read at its sampling time, on a plot whose scale is the sampling times.
let nrd = n_reads
set nrds = $&nrd
let fl = flip_on
set fls = $&fl
set tp = $curplot
setplot new
let vd = $vds
let tlast = $tls
let nr = $nrds
let fon = $fls
let tsamp = (vector(nr) + 1) * per_s + samp_s
setscale tsamp
let qs = interpolate({$tp}.v(q)) / vd
let es = interpolate({$tp}.v(err)) / vd
* errhi: ERR high or the read not clean, by sweep read k; pre_err: the same, summed over the
* 100 mV reads of flip = 1.
let errhi = vector(102) * 0
let pre_err = 0
let points = 0
let wrong_without_err = 0
let midrail_reads = 0
let rail_margin_min_v = vd
let j = 0
while j < nr
  let k = j
  let ispre = 0
  if fon > 0.5
    let k = floor(j / 2)
    let ispre = 1 - (j - 2 * floor(j / 2))
  end
  let data = 1 - (k - 2 * floor(k / 2))
  if ispre > 0.5
    let data = 1 - data
  end
  let ehi = 1
  if tsamp[j] le tlast
    if ispre < 0.5
      let points = points + 1
    end
    let qhi = 0
    if qs[j] > 0.5
      let qhi = 1
    end
    let ehi = 0
    if es[j] > 0.5
      let ehi = 1
    end
    let m = abs(qs[j] - 0.5)
    if abs(es[j] - 0.5) < m
      let m = abs(es[j] - 0.5)
    end
    if m * vd < rail_margin_min_v
      let rail_margin_min_v = m * vd
    end
    if m < 0.3
      let midrail_reads = midrail_reads + 1
      let ehi = 1
      let wrong_without_err = wrong_without_err + 1
    else
      if qhi ne data
        if ehi < 0.5
          let wrong_without_err = wrong_without_err + 1
        end
      end
    end
  end
  * a read not sampled (the transient stopped early) keeps ehi = 1: not clean either
  if ispre > 0.5
    let pre_err = pre_err + ehi
  else
    let errhi[k] = ehi
  end
  let j = j + 1
end
let err_at_100mv = errhi[100] + errhi[101] + pre_err
* dv_clear: down from 100 mV while both reads of a step have ERR low.
let dv_clear_mv = 51 * step_mv
let j = 50
while j ge 0
  if errhi[2 * j] + errhi[2 * j + 1] > 0.5
    break
  end
  let dv_clear_mv = j * step_mv
  let j = j - 1
end
print wrong_without_err err_at_100mv points dv_clear_mv midrail_reads rail_margin_min_v
.endc
.end
