* omesteer detector: rectified output against pilot level at 19 GHz
.include ../spice/ind_q10.spice
.include ../spice/bias_cgm.spice
.include ../spice/power_det.spice
.include ../spice/ref_ladder.spice
.include ../spice/strongarm.spice
.param lref=18u

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* pilot at 19 GHz behind 50 ohm, into a 50 ohm load: the source amplitude is twice the level at rf_out
* staircase from -39 to -12 dBm in 3 dB steps of 10 ns, then -24 dBm, +1.3 dB for 60 ns and -0.25 dB
* for 30 ns; the second run replaces it with a ramp of 0.1 dB/ns from the level on vramp
vamp amp 0 pwl(0 0 2e-09 0 2.02e-09 0.00354813 1.2e-08 0.00354813 1.202e-08 0.00501187 
+ 2.2e-08 0.00501187 2.202e-08 0.00707946 3.2e-08 0.00707946 3.202e-08 0.01 4.2e-08 0.01 
+ 4.202e-08 0.0141254 5.2e-08 0.0141254 5.202e-08 0.0199526 6.2e-08 0.0199526 6.202e-08 0.0281838 
+ 7.2e-08 0.0281838 7.202e-08 0.0398107 8.2e-08 0.0398107 8.202e-08 0.0562341 9.2e-08 0.0562341 
+ 9.202e-08 0.0794328 1.02e-07 0.0794328 1.0202e-07 0.0199526 1.22e-07 0.0199526 
+ 1.2202e-07 0.0231739 1.82e-07 0.0231739 1.8202e-07 0.0225165 2.12e-07 0.0225165)
vstair stair 0 dc 1
vramp ramp 0 dc 0
bpilot src 0 v = 2*(v(amp)*v(stair) + v(ramp)*exp(1.151293e7*time))*sin(2*3.14159265*19e9*time)
rsrc src rf_out 50
rload rf_out 0 50

* detector with Ldet, ladder on tap 0, comparator held in reset as the load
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
xcmp det tap clk above vdd 0 strongarm
vclk clk 0 0
cabove above 0 5f

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

.control
set num_threads=1
save v(det) v(rep) v(tap) v(rf_out) v(vdd)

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

tran 2p 212n 0 2p

* quiet levels and the tap-0 threshold before the pilot
meas tran det_quiet avg v(det) from=1n to=2n
meas tran rep_quiet avg v(rep) from=1n to=2n
meas tran tap0 avg v(tap) from=1n to=2n
let dv0 = tap0 - det_quiet

* rectified output at the end of each step
meas tran d_m39 avg v(det) from=11n to=12n
meas tran d_m36 avg v(det) from=21n to=22n
meas tran d_m33 avg v(det) from=31n to=32n
meas tran d_m30 avg v(det) from=41n to=42n
meas tran d_m27 avg v(det) from=51n to=52n
meas tran d_m24 avg v(det) from=61n to=62n
meas tran d_m21 avg v(det) from=71n to=72n
meas tran d_m18 avg v(det) from=81n to=82n
meas tran d_m15 avg v(det) from=91n to=92n
meas tran d_m12 avg v(det) from=101n to=102n
meas tran rep_top avg v(rep) from=101n to=102n
meas tran rf_top max v(rf_out) from=101n to=102n
let dv = vector(10)
let dv[0] = d_m39 - det_quiet
let dv[1] = d_m36 - det_quiet
let dv[2] = d_m33 - det_quiet
let dv[3] = d_m30 - det_quiet
let dv[4] = d_m27 - det_quiet
let dv[5] = d_m24 - det_quiet
let dv[6] = d_m21 - det_quiet
let dv[7] = d_m18 - det_quiet
let dv[8] = d_m15 - det_quiet
let dv[9] = d_m12 - det_quiet

* pilot level where the output reaches tap 0, and the law across it
let tap0_dbm = 0
let law = 0
let i = 0
while i < 9
  if dv[i] < dv0
    if dv[i+1] >= dv0
      let tap0_dbm = -39 + 3*i + 3*log10(dv0/dv[i])/log10(dv[i+1]/dv[i])
      let law = 10*log10(dv[i+1]/dv[i])/3
    end
  end
  let i = i + 1
end
set tap0_dbm = "$&tap0_dbm"

* settling after +1.3 dB and -0.25 dB, to 0.5% of dV0 and at the end of a 12 ns slot
meas tran up_final avg v(det) from=178n to=182n
meas tran dn_final avg v(det) from=210n to=212n
let up_mark = up_final - 0.005*dv0
let dn_mark = dn_final + 0.005*dv0
meas tran up_cross when v(det)=up_mark rise=last from=122n to=182n
meas tran dn_cross when v(det)=dn_mark fall=last from=182n to=212n
let settle_up_ns = (up_cross - 1.22e-07)*1e9
let settle_down_ns = (dn_cross - 1.82e-07)*1e9
meas tran up_at12 avg v(det) from=133.8n to=134.0n
meas tran dn_at12 avg v(det) from=193.8n to=194.0n
let settle_up_pct = 100*abs(up_at12 - up_final)/dv0
let settle_down_pct = 100*abs(dn_at12 - dn_final)/dv0
let settle_both = vector(2)
let settle_both[0] = settle_up_pct
let settle_both[1] = settle_down_pct
let settle_pct = vecmax(settle_both)

* Take the largest move of the tap-0 threshold from one 12 ns slot after the strongest
* pilot. The held comparator couples the fall of det onto tap for a few ns before that.
meas tran tap_hi max v(tap) from=114n to=212n
meas tran tap_lo min v(tap) from=114n to=212n
meas tran tap_dip min v(tap) from=102n to=114n
let shift_both = vector(2)
let shift_both[0] = abs(tap_hi - tap0)
let shift_both[1] = abs(tap_lo - tap0)
let tap_shift_pct = 100*vecmax(shift_both)/dv0

* figures
let det_quiet_mv = det_quiet*1e3
let dv0_mv = dv0*1e3
let rep_shift_mv = (rep_top - rep_quiet)*1e3
let rf_out_loss_db = 20*log10(rf_top/0.0794328)
echo "det_quiet_mv = $&det_quiet_mv"
echo "dv0_mv = $&dv0_mv"
let dv_m39_mv = dv[0]*1e3
echo "dv_m39dbm_mv = $&dv_m39_mv"
let dv_m36_mv = dv[1]*1e3
echo "dv_m36dbm_mv = $&dv_m36_mv"
let dv_m33_mv = dv[2]*1e3
echo "dv_m33dbm_mv = $&dv_m33_mv"
let dv_m30_mv = dv[3]*1e3
echo "dv_m30dbm_mv = $&dv_m30_mv"
let dv_m27_mv = dv[4]*1e3
echo "dv_m27dbm_mv = $&dv_m27_mv"
let dv_m24_mv = dv[5]*1e3
echo "dv_m24dbm_mv = $&dv_m24_mv"
let dv_m21_mv = dv[6]*1e3
echo "dv_m21dbm_mv = $&dv_m21_mv"
let dv_m18_mv = dv[7]*1e3
echo "dv_m18dbm_mv = $&dv_m18_mv"
let dv_m15_mv = dv[8]*1e3
echo "dv_m15dbm_mv = $&dv_m15_mv"
let dv_m12_mv = dv[9]*1e3
echo "dv_m12dbm_mv = $&dv_m12_mv"
echo "rep_shift_mv = $&rep_shift_mv"
echo "rf_out_loss_db = $&rf_out_loss_db"
echo "tap0_dbm = $&tap0_dbm"
echo "law_db_per_db = $&law"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_up_pct = $&settle_up_pct"
echo "settle_down_pct = $&settle_down_pct"
echo "settle_pct = $&settle_pct"
let tap_dip_pct = 100*(tap_dip - tap0)/dv0
echo "tap_shift_pct = $&tap_shift_pct"
echo "tap_dip_pct = $&tap_dip_pct"
destroy all

* Ramp the pilot by 0.1 dB/ns from 3.5 dB below tap 7. Every filter pole scales an
* exponential ramp by a constant, so the lag shifts every crossing by the same power.
* The start is low so that the step onto the ramp has died out before tap 7.
let start_dbm = $tap0_dbm - 7
let start_amp = 10^((start_dbm - 10)/20)
set start_dbm = "$&start_dbm"
set start_amp = "$&start_amp"
alter vstair dc = 0
alter vramp dc = $start_amp
echo "ramp from $start_dbm dBm"
tran 2p 76n 0 2p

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
let cross_dbm[0] = $start_dbm + 0.1e9*t_cross0
let cross_dbm[1] = $start_dbm + 0.1e9*t_cross1
let cross_dbm[2] = $start_dbm + 0.1e9*t_cross2
let cross_dbm[3] = $start_dbm + 0.1e9*t_cross3
let cross_dbm[4] = $start_dbm + 0.1e9*t_cross4
let cross_dbm[5] = $start_dbm + 0.1e9*t_cross5
let cross_dbm[6] = $start_dbm + 0.1e9*t_cross6
let cross_dbm[7] = $start_dbm + 0.1e9*t_cross7
let spacing_err = vector(7)
let k = 0
while k < 7
  let spacing_err[k] = abs(cross_dbm[k] - cross_dbm[k+1] - 0.5)
  let k = k + 1
end
let tap_spacing_err_db = vecmax(spacing_err)
let cross0_dbm = cross_dbm[0]
let cross7_dbm = cross_dbm[7]
echo "cross_tap0_dbm = $&cross0_dbm"
echo "cross_tap7_dbm = $&cross7_dbm"
echo "tap_spacing_err_db = $&tap_spacing_err_db"
.endc
.end
