* omesteer detector: rectified output against pilot level at 19 GHz
.include ../spice/ind_q10.spice
.include ../spice/bias_cgm.spice
.include ../spice/power_det.spice
.include ../spice/ref_ladder.spice
.param lref=18u

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* Pilot at 19 GHz behind 50 ohm into a 50 ohm load, so the source amplitude is twice the level
* at rf_out. The first run steps it from -12 dBm to -24 dBm, +1.3 dB for 60 ns and -0.25 dB for
* 30 ns. The second run replaces it with a ramp of 0.2 dB/ns from the level on vramp.
vamp amp 0 pwl(0 0 2n 0 2.02n 0.0794328 12n 0.0794328 12.02n 0.0199526 32n 0.0199526
+ 32.02n 0.0231739 92n 0.0231739 92.02n 0.0225165 122n 0.0225165)
vstair stair 0 dc 1
vramp ramp 0 dc 0
bpilot src 0 v = 2*(v(amp)*v(stair) + v(ramp)*exp(2.302585e7*time))*sin(2*3.14159265*19e9*time)
rsrc src rf_out 50
rload rf_out 0 50

* detector with Ldet and the ladder on tap 0
xdet rf_out ldet det rep vbdrv vbdet vdd 0 power_det
xldet vdd ldet ind_q10 l=1.1n
xlad rep lref tap s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 ref_ladder
vs0 s0 0 {vdd}
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0

* The comparator is left out, because its 25 devices doubled the run time. Each input
* carries its input capacitance held in reset instead (47 fF at tt and slow_cold).
cin_det det 0 47f
cin_tap tap 0 47f

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

.control
set num_threads=1
save v(det) v(rep) v(tap) v(rf_out) v(vdd)

* Integrate with trapezoids at 1 ps. Gear at 2 ps damps the 19 GHz swing and reads the
* rectified output several percent of dV0 low.
option method=trap reltol=1e-4
option klu

* quiet threshold of every tap, pilot off
op
let vsel = v(vdd)
set vsel = "$&vsel"
let det_op = v(det)
set det_op = "$&det_op"
foreach tapnum 0 1 2 3 4 5 6 7
  alter vs0 dc = 0
  alter vs$tapnum dc = $vsel
  op
  let thr = v(tap) - $det_op
  set thr$tapnum = "$&thr"
  alter vs$tapnum dc = 0
end
alter vs0 dc = $vsel
destroy all

tran 1p 122n 0 1p

* quiet levels and the tap-0 threshold before the pilot
meas tran det_quiet avg v(det) from=1n to=2n
meas tran rep_quiet avg v(rep) from=1n to=2n
meas tran tap0 avg v(tap) from=1n to=2n
let dv0 = tap0 - det_quiet

* strongest pilot
meas tran d_m12 avg v(det) from=11n to=12n
meas tran rep_top avg v(rep) from=11n to=12n
meas tran rf_top max v(rf_out) from=11n to=12n

* settling after +1.3 dB and -0.25 dB, to 0.5% of dV0 and at the end of a 12 ns slot
meas tran d_m24 avg v(det) from=30n to=32n
meas tran up_final avg v(det) from=88n to=92n
meas tran dn_final avg v(det) from=120n to=122n
let up_mark = up_final - 0.005*dv0
let dn_mark = dn_final + 0.005*dv0
meas tran up_cross when v(det)=up_mark rise=last from=32n to=92n
meas tran dn_cross when v(det)=dn_mark fall=last from=92n to=122n
let settle_up_ns = (up_cross - 32n)*1e9
let settle_down_ns = (dn_cross - 92n)*1e9
meas tran up_at12 avg v(det) from=43.8n to=44n
meas tran dn_at12 avg v(det) from=103.8n to=104n
let settle_up_pct = 100*abs(up_at12 - up_final)/dv0
let settle_down_pct = 100*abs(dn_at12 - dn_final)/dv0
let settle_both = vector(2)
let settle_both[0] = settle_up_pct
let settle_both[1] = settle_down_pct
let settle_pct = vecmax(settle_both)

* Mean delay of the detector from the area above its +1.3 dB step. An exponential ramp
* reaches the output this much later, which the tap-0 level below is corrected for.
let lag = up_final - v(det)
meas tran lag_area integ lag from=32n to=92n
let delay_ns = 1e9*lag_area/(up_final - d_m24)

* largest move of the tap-0 threshold from one 12 ns slot after the strongest pilot
meas tran tap_hi max v(tap) from=24n to=122n
meas tran tap_lo min v(tap) from=24n to=122n
let shift_both = vector(2)
let shift_both[0] = abs(tap_hi - tap0)
let shift_both[1] = abs(tap_lo - tap0)
let tap_shift_pct = 100*vecmax(shift_both)/dv0

* law between -24 and -22.7 dBm, and the pilot level where it would reach tap 0
let dv_m24 = d_m24 - det_quiet
let dv_up = up_final - det_quiet
let law = 10*log10(dv_up/dv_m24)/1.3
let tap0_guess = -24 + 1.3*log10(dv0/dv_m24)/log10(dv_up/dv_m24)
set tap0_guess = "$&tap0_guess"
set delay_ns = "$&delay_ns"

* figures
let det_quiet_mv = det_quiet*1e3
let dv0_mv = dv0*1e3
let dv_m24_mv = dv_m24*1e3
let dv_m12_mv = (d_m12 - det_quiet)*1e3
let rep_shift_mv = (rep_top - rep_quiet)*1e3
let rf_out_loss_db = 20*log10(rf_top/0.0794328)
echo "det_quiet_mv = $&det_quiet_mv"
echo "dv0_mv = $&dv0_mv"
echo "dv_m24dbm_mv = $&dv_m24_mv"
echo "dv_m12dbm_mv = $&dv_m12_mv"
echo "rep_shift_mv = $&rep_shift_mv"
echo "rf_out_loss_db = $&rf_out_loss_db"
echo "law_db_per_db = $&law"
echo "delay_ns = $&delay_ns"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_up_pct = $&settle_up_pct"
echo "settle_down_pct = $&settle_down_pct"
echo "settle_pct = $&settle_pct"
echo "tap_shift_pct = $&tap_shift_pct"
destroy all

* Ramp the pilot by 0.2 dB/ns from 3.5 dB below tap 7. Every filter pole scales an
* exponential ramp by a constant, so the lag shifts every crossing by the same power.
* The start is low so that the step onto the ramp has died out before tap 7, and the
* ramp ends 1.8 dB above the guess because the law flattens above -24 dBm.
let start_dbm = $tap0_guess - 7
let start_amp = 10^((start_dbm - 10)/20)
set start_dbm = "$&start_dbm"
set start_amp = "$&start_amp"
alter vstair dc = 0
alter vramp dc = $start_amp
echo "ramp from $start_dbm dBm"
tran 1p 44n 0 1p

* output power at each tap crossing and the worst spacing against 0.5 dB
let level0 = $det_op + $thr0
let level1 = $det_op + $thr1
let level2 = $det_op + $thr2
let level3 = $det_op + $thr3
let level4 = $det_op + $thr4
let level5 = $det_op + $thr5
let level6 = $det_op + $thr6
let level7 = $det_op + $thr7
meas tran t_cross0 when v(det)=level0 rise=1 from=2n
meas tran t_cross1 when v(det)=level1 rise=1 from=2n
meas tran t_cross2 when v(det)=level2 rise=1 from=2n
meas tran t_cross3 when v(det)=level3 rise=1 from=2n
meas tran t_cross4 when v(det)=level4 rise=1 from=2n
meas tran t_cross5 when v(det)=level5 rise=1 from=2n
meas tran t_cross6 when v(det)=level6 rise=1 from=2n
meas tran t_cross7 when v(det)=level7 rise=1 from=2n
let cross_dbm = vector(8)
let cross_dbm[0] = $start_dbm + 0.2e9*t_cross0
let cross_dbm[1] = $start_dbm + 0.2e9*t_cross1
let cross_dbm[2] = $start_dbm + 0.2e9*t_cross2
let cross_dbm[3] = $start_dbm + 0.2e9*t_cross3
let cross_dbm[4] = $start_dbm + 0.2e9*t_cross4
let cross_dbm[5] = $start_dbm + 0.2e9*t_cross5
let cross_dbm[6] = $start_dbm + 0.2e9*t_cross6
let cross_dbm[7] = $start_dbm + 0.2e9*t_cross7
let spacing_err = vector(7)
let k = 0
while k < 7
  let spacing_err[k] = abs(cross_dbm[k] - cross_dbm[k+1] - 0.5)
  let k = k + 1
end
let tap_spacing_err_db = vecmax(spacing_err)
let cross0_dbm = cross_dbm[0]
let cross7_dbm = cross_dbm[7]
let tap0_dbm = cross0_dbm - 0.2*$delay_ns
echo "cross_tap0_dbm = $&cross0_dbm"
echo "tap0_dbm = $&tap0_dbm"
echo "cross_tap7_dbm = $&cross7_dbm"
echo "tap_spacing_err_db = $&tap_spacing_err_db"
.endc
.end
