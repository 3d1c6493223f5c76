* omesteer model: ladder thresholds and tap-switch settling
.include header.spice
.include cells.spice
.include @IND_Q10@
.param lref=18u

* Keep the bias, the detector, the ladder and the preamplifier first and in this order
* in every block deck. A mismatch sample draws its devices in the order of instances, so
* the decks then share one draw.

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* quiet detector, rf_out terminated
rload rf_out 0 25
xdet rf_out ldet det rep vbdrv vbdet vdd 0 power_det
xldet vdd ldet ind_q10 l=1.1n

* ladder and its comparator, held in reset
xlad rep lref tap s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 ref_ladder
xpre det tap pdet ptap vdd 0 cmp_preamp
xcmp ptap pdet clk above vdd 0 strongarm
vclk clk 0 0
cabove above 0 5f

* Start the output latch in a definite state, because a balanced one can stop the
* transient at its first step.
.ic v(xcmp.q)={vdd} v(xcmp.qb)=0

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

* Selects with 50 ps edges, 0.1 ns after where a clock edge would be: tap 7 from the
* start, the span to tap 0 at 0.1 ns and one tap on to tap 1 at 24.1 ns. The ops use
* the dc values.
vs0 s0 0 dc {vdd} pwl(0 0 0.1n 0 0.15n {vdd} 24.1n {vdd} 24.15n 0)
vs1 s1 0 dc 0 pwl(0 0 24.1n 0 24.15n {vdd})
vs2 s2 0 dc 0
vs3 s3 0 dc 0
vs4 s4 0 dc 0
vs5 s5 0 dc 0
vs6 s6 0 dc 0
vs7 s7 0 dc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)

.control
save v(det) v(tap) v(vdd)
option klu

* quiet detector and every tap's threshold above it
op
let vsel = v(vdd)
set vsel = "$&vsel"
alter vs0 dc = 0
foreach tapnum 0 1 2 3 4 5 6 7
  alter vs$tapnum dc = $vsel
  op
  let gap = v(det) - v(tap)
  let thr = -gap
  set gap$tapnum = "$&gap"
  echo "figure threshold{$tapnum}_v = $&thr"
  if $tapnum = 0
    let quiet = v(det)
    echo "figure quiet_v = $&quiet"
  end
  alter vs$tapnum dc = 0
end
destroy all

* Read det - tap 20 ps before the edge one slot after each switch, and just ahead of the
* second switch, where the first has long settled.
tran 5p 32n 0 20p
let gap = v(det) - v(tap)
meas tran span_read find gap at=7.98n
meas tran step_from find gap at=24.08n
meas tran step_read find gap at=31.98n
let span_left = (span_read - $gap0)/($gap7 - $gap0)
let step_left = (step_read - $gap1)/(step_from - $gap1)
echo "figure settle_span = $&span_left"
echo "figure settle_step = $&step_left"
.endc
.end
