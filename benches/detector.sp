* omesteer detector: rectified output against pilot level at 19 GHz, read by the comparator
.include ../spice/ind_q10.spice
.include ../spice/bias_cgm.spice
.include ../spice/power_det.spice
.include ../spice/ref_ladder.spice
.include ../spice/cmp_preamp.spice
.include ../spice/strongarm.spice
.include sg13g2_stdcell.spice
.param lref=18u

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* Pilot at 19 GHz behind 50 ohm into a 50 ohm load, so the source amplitude is twice the level
* at rf_out. The first run holds the pilot off for two clocks, then -12 dBm for 8 ns, -24 dBm,
* +1.3 dB for 36 ns and -0.25 dB for 24 ns. Every step lands 0.1 ns after a rising clock
* edge, where a code change lands. The second run replaces it with a ramp of 0.2 dB/ns.
vamp amp 0 pwl(0 0 9.1n 0 9.12n 0.0794328 17.1n 0.0794328 17.12n 0.0199526 37.1n 0.0199526
+ 37.12n 0.0231739 73.1n 0.0231739 73.12n 0.0225165 97.1n 0.0225165)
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

* comparator on det and tap, clocked at 250 MHz with rising edges at 1 ns + k 4 ns
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xpre det tap pdet ptap vdd 0 cmp_preamp
xcmp ptap pdet clk above vdd 0 strongarm
xload above_buf above vdd 0 sg13g2_buf_1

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

tran 1p 97.1n 0 1p

* det - tap and tap 20 ps before every rising edge
let dv0 = $thr0
let reads = vector(25)
let taps = vector(25)
let k = 1
while k < 25
  let at_time = 0.98e-9 + 4e-9*k
  meas tran det_read find v(det) at=$&at_time
  meas tran tap_read find v(tap) at=$&at_time
  let reads[k] = det_read - tap_read
  let taps[k] = tap_read
  let k = k + 1
end

* quiet levels from the reads at 4.98 and 8.98 ns
let quiet = (reads[1] + reads[2])/2
let tap_quiet = (taps[1] + taps[2])/2
meas tran rep_quiet avg v(rep) from=4.98n to=8.98n

* strongest pilot
let dv_m12 = reads[4] - quiet
meas tran rep_top avg v(rep) from=12.98n to=16.98n
meas tran rf_top max v(rf_out) from=15n to=17n

* Settling after +1.3 dB at 37.1 ns and -0.25 dB at 73.1 ns, read at the second edge after
* each step, where the two-clock slot decides, and against the last two reads of each level
let dv_m24 = (reads[8] + reads[9])/2 - quiet
let up_final = (reads[17] + reads[18])/2
let dn_final = (reads[23] + reads[24])/2
let settle_up_pct = 100*abs(reads[11] - up_final)/dv0
let settle_down_pct = 100*abs(reads[20] - dn_final)/dv0
let settle_up_12ns_pct = 100*abs(reads[12] - up_final)/dv0
let settle_up_16ns_pct = 100*abs(reads[13] - up_final)/dv0
let settle_down_12ns_pct = 100*abs(reads[21] - dn_final)/dv0
let settle_both = vector(2)
let settle_both[0] = settle_up_pct
let settle_both[1] = settle_down_pct
let settle_pct = vecmax(settle_both)

* Mean delay of the detector from the area above its +1.3 dB step, over nine whole clocks so
* that the comparator's kicks add nothing. An exponential ramp reaches the output this much
* later, which the tap-0 level below is corrected for.
meas tran det_up avg v(det) from=65.1n to=73.1n
meas tran det_m24 avg v(det) from=29.1n to=37.1n
let lag = det_up - v(det)
meas tran lag_area integ lag from=37.1n to=73.1n
let delay_ns = 1e9*lag_area/(det_up - det_m24)

* largest move of the tap-0 threshold from one slot after the strongest pilot to the end
let shift = vector(18)
let k = 7
while k < 25
  let shift[k - 7] = abs(taps[k] - tap_quiet)
  let k = k + 1
end
let tap_shift_pct = 100*vecmax(shift)/dv0

* law between -24 and -22.7 dBm, and the pilot level where it would reach tap 0
let dv_up = up_final - quiet
let law = 10*log10(dv_up/dv_m24)/1.3
let tap0_guess = -24 + 1.3*log10(dv0/dv_m24)/log10(dv_up/dv_m24)
set tap0_guess = "$&tap0_guess"
set delay_ns = "$&delay_ns"

* figures
let det_quiet_mv = $det_op*1e3
let dv0_mv = dv0*1e3
let dv0_clocked_mv = -quiet*1e3
let dv_m24_mv = dv_m24*1e3
let dv_m12_mv = dv_m12*1e3
let rep_shift_mv = (rep_top - rep_quiet)*1e3
let rf_out_loss_db = 20*log10(rf_top/0.0794328)
echo "det_quiet_mv = $&det_quiet_mv"
echo "dv0_mv = $&dv0_mv"
echo "dv0_clocked_mv = $&dv0_clocked_mv"
echo "dv_m24dbm_mv = $&dv_m24_mv"
echo "dv_m12dbm_mv = $&dv_m12_mv"
echo "rep_shift_mv = $&rep_shift_mv"
echo "rf_out_loss_db = $&rf_out_loss_db"
echo "law_db_per_db = $&law"
echo "delay_ns = $&delay_ns"
echo "settle_up_pct = $&settle_up_pct"
echo "settle_down_pct = $&settle_down_pct"
echo "settle_up_12ns_pct = $&settle_up_12ns_pct"
echo "settle_up_16ns_pct = $&settle_up_16ns_pct"
echo "settle_down_12ns_pct = $&settle_down_12ns_pct"
echo "settle_pct = $&settle_pct"
echo "tap_shift_pct = $&tap_shift_pct"
destroy all

* Ramp the pilot by 0.2 dB/ns from 2.5 dB below tap 7 to 1.6 dB above the guess. Every
* filter pole scales an exponential ramp by a constant, so the lag shifts every crossing
* by the same power. The ramp ends 1.6 dB above the guess because the law flattens above
* -24 dBm and the last crossing must fall between two reads.
let start_dbm = $tap0_guess - 6
let start_amp = 10^((start_dbm - 10)/20)
set start_dbm = "$&start_dbm"
set start_amp = "$&start_amp"
alter vstair dc = 0
alter vramp dc = $start_amp
echo "ramp from $start_dbm dBm"
tran 1p 38n 0 1p

* rise of det above its quiet level, seen against tap 0, 20 ps before every rising edge
let rise = vector(10)
let times = vector(10)
let k = 1
while k < 10
  let at_time = 0.98e-9 + 4e-9*k
  meas tran det_read find v(det) at=$&at_time
  meas tran tap_read find v(tap) at=$&at_time
  let rise[k] = det_read - tap_read + $thr0
  let times[k] = at_time
  let k = k + 1
end

* Crossing of each tap between two reads, interpolated in log(rise), which a square law on
* an exponential ramp makes linear in time. A tap that is not crossed leaves its crossing
* unset, and the figures below then fail.
let thresholds = vector(8)
let thresholds[0] = $thr0
let thresholds[1] = $thr1
let thresholds[2] = $thr2
let thresholds[3] = $thr3
let thresholds[4] = $thr4
let thresholds[5] = $thr5
let thresholds[6] = $thr6
let thresholds[7] = $thr7
let cross_dbm = vector(8)
let crossed = 0*vector(8)
let tapnum = 0
while tapnum < 8
  let level = thresholds[tapnum]
  let k = 1
  while k < 9
    if rise[k] < level
      if rise[k + 1] >= level
        let fraction = log(level/rise[k])/log(rise[k + 1]/rise[k])
        let cross_time = times[k] + fraction*(times[k + 1] - times[k])
        let cross_dbm[tapnum] = $start_dbm + 0.2e9*cross_time
        let crossed[tapnum] = crossed[tapnum] + 1
      end
    end
    let k = k + 1
  end
  if crossed[tapnum] <> 1
    echo "tap $&tapnum is not crossed exactly once in the ramp"
    let cross_dbm = tap_not_crossed_once
  end
  let tapnum = tapnum + 1
end

* worst spacing against 0.5 dB, and the tap-0 level at rf_out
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
