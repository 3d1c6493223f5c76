* omesteer ladder: tap thresholds and tap-switch settling
.include ../spice/ind_q10.spice
.include ../spice/bias_cgm.spice
.include ../spice/power_det.spice
.include ../spice/ref_ladder.spice
.include ../spice/cmp_preamp.spice
.include ../spice/strongarm.spice
.param lref=18u

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* quiet detector: rf_out terminated, no pilot
rload rf_out 0 25
xdet rf_out ldet det rep vbdrv vbdet vdd 0 power_det
xldet vdd ldet ind_q10 l=1.1n

* ladder and its comparator load, held in reset
xlad rep lref tap s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 ref_ladder
xpre det tap pdet ptap vdd 0 cmp_preamp
xcmp ptap pdet clk above vdd 0 strongarm
vclk clk 0 0
cabove above 0 5f

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

* one-hot selects with 50 ps edges: tap 7 down to tap 0 in 16 ns slots, then back to tap 7
vs7 s7 0 pwl(0 {vdd} 16n {vdd} 16.05n 0 128n 0 128.05n {vdd} 160n {vdd})
vs6 s6 0 pwl(0 0 16n 0 16.05n {vdd} 32n {vdd} 32.05n 0)
vs5 s5 0 pwl(0 0 32n 0 32.05n {vdd} 48n {vdd} 48.05n 0)
vs4 s4 0 pwl(0 0 48n 0 48.05n {vdd} 64n {vdd} 64.05n 0)
vs3 s3 0 pwl(0 0 64n 0 64.05n {vdd} 80n {vdd} 80.05n 0)
vs2 s2 0 pwl(0 0 80n 0 80.05n {vdd} 96n {vdd} 96.05n 0)
vs1 s1 0 pwl(0 0 96n 0 96.05n {vdd} 112n {vdd} 112.05n 0)
vs0 s0 0 pwl(0 0 112n 0 112.05n {vdd} 128n {vdd} 128.05n 0)

.control
set num_threads=1
save v(det) v(tap) v(rep)
tran 5p 160n 0 20p

* thresholds above the quiet detector output, averaged over the last nanosecond of each slot
meas tran det_quiet avg v(det) from=1n to=160n
meas tran t7 avg v(tap) from=15n to=16n
meas tran t6 avg v(tap) from=31n to=32n
meas tran t5 avg v(tap) from=47n to=48n
meas tran t4 avg v(tap) from=63n to=64n
meas tran t3 avg v(tap) from=79n to=80n
meas tran t2 avg v(tap) from=95n to=96n
meas tran t1 avg v(tap) from=111n to=112n
meas tran t0 avg v(tap) from=127n to=128n
let thr7 = t7 - det_quiet
let dv0 = t0 - det_quiet

* ratio to tap 7 and its error in power against 0.5 dB a tap
let ratio6 = (t6 - det_quiet)/thr7
let ratio5 = (t5 - det_quiet)/thr7
let ratio4 = (t4 - det_quiet)/thr7
let ratio3 = (t3 - det_quiet)/thr7
let ratio2 = (t2 - det_quiet)/thr7
let ratio1 = (t1 - det_quiet)/thr7
let ratio0 = (t0 - det_quiet)/thr7
let err6_db = 10*log10(ratio6) - 0.5
let err5_db = 10*log10(ratio5) - 1.0
let err4_db = 10*log10(ratio4) - 1.5
let err3_db = 10*log10(ratio3) - 2.0
let err2_db = 10*log10(ratio2) - 2.5
let err1_db = 10*log10(ratio1) - 3.0
let err0_db = 10*log10(ratio0) - 3.5

* settling to 0.5% of dV0 after one step (7 to 6) and after the full span (0 to 7)
let mark_small = t6 - 0.005*dv0
let mark_span = t7 + 0.005*dv0
meas tran cross_small when v(tap)=mark_small rise=last from=16n to=32n
meas tran cross_span when v(tap)=mark_span fall=last from=128n to=160n
let settle_step_ns = (cross_small - 16n)*1e9
let settle_span_ns = (cross_span - 128n)*1e9
meas tran small_at12 find v(tap) at=28.05n
meas tran span_at12 find v(tap) at=140.05n
meas tran span_final avg v(tap) from=159n to=160n
let settle_step_pct = 100*abs(small_at12 - t6)/dv0
let settle_span_pct = 100*abs(span_at12 - span_final)/dv0

* figures
let det_quiet_mv = det_quiet*1e3
let dv0_mv = dv0*1e3
let thr7_mv = thr7*1e3
echo "det_quiet_mv = $&det_quiet_mv"
echo "tap7_mv = $&thr7_mv"
echo "dv0_mv = $&dv0_mv"
echo "ratio6 = $&ratio6"
echo "ratio5 = $&ratio5"
echo "ratio4 = $&ratio4"
echo "ratio3 = $&ratio3"
echo "ratio2 = $&ratio2"
echo "ratio1 = $&ratio1"
echo "ratio0 = $&ratio0"
echo "tap6_err_db = $&err6_db"
echo "tap5_err_db = $&err5_db"
echo "tap4_err_db = $&err4_db"
echo "tap3_err_db = $&err3_db"
echo "tap2_err_db = $&err2_db"
echo "tap1_err_db = $&err1_db"
echo "tap0_err_db = $&err0_db"
echo "settle_step_ns = $&settle_step_ns"
echo "settle_span_ns = $&settle_span_ns"
echo "settle_step_pct = $&settle_step_pct"
echo "settle_span_pct = $&settle_span_pct"
.endc
.end
