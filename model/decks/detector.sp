* omesteer model: detector law at the comparator's read instants
.include header.spice
.include cells.spice
.include @IND_Q10@
.param lref=18u

* Keep the bias, the detector, the ladder and the preamplifier first and in this order,
* as in the ladder deck, so that a mismatch sample draws the same devices.

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* Pilot at 19 GHz behind 50 ohm into a 50 ohm load. amp is the amplitude that rf_out
* would have without the detector, and the first level is -31 dBm of it. The control
* section sets the other three once the first has been read.
vamp amp 0 dc 0 pwl(0 0 0.1n 0 0.12n 0.00891251 32.1n 0.00891251)
bpilot src 0 v = 2*v(amp)*sin(2*3.14159265*19e9*time)
rsrc src rf_out 50
rload rf_out 0 50

* detector with Ldet and the ladder on tap 0
xdet rf_out ldet det rep vbdrv vbdet vdd 0 power_det
xldet vdd ldet ind_q10 l=1.1n
xlad rep lref tap s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 ref_ladder
vs0 s0 0 dc {vdd}
vs1 s1 0 dc 0
vs2 s2 0 dc 0
vs3 s3 0 dc 0
vs4 s4 0 dc 0
vs5 s5 0 dc 0
vs6 s6 0 dc 0
vs7 s7 0 dc 0

* The comparator preamplifier loads det and tap. The StrongARM is left out: its kick is
* part of the comparator's offset, so its clock would stay parked here, and a parked
* StrongARM loads only pdet and ptap, which det does not see through the cascodes. With
* it the readings moved by at most 0.05 mV at tt, and the run took 38% longer.
xpre det tap pdet ptap vdd 0 cmp_preamp

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

.control
save v(det) v(tap) v(rf_out) v(vdd)

* Integrate with trapezoids at 1 ps. Looser settings read the rectified output low.
option method=trap reltol=1e-4
option klu

* quiet det - tap on tap 0, and the thresholds of taps 0 and 7
op
let vsel = v(vdd)
let quiet_gap = v(det) - v(tap)
let thr0 = -quiet_gap
set vsel = "$&vsel"
set quiet_gap = "$&quiet_gap"
set thr0 = "$&thr0"
alter vs0 dc = 0
alter vs7 dc = $vsel
op
let thr7 = v(tap) - v(det)
set thr7 = "$&thr7"
alter vs7 dc = 0
alter vs0 dc = $vsel
destroy all

* Read the first level one clock after it lands (about 92% of its one-slot reading at tt).
stop when time gt 3.98n
tran 1p 32n 0 1p
let gap = v(det) - v(tap)
meas tran probe_gap find gap at=3.98n
let first_dbm = -31
let rise = (probe_gap - $quiet_gap)/0.92
if rise le 0
  echo "Error: det did not rise at the first level"
  quit
end

* Estimate the powers of the lowest and highest taps from a square law, and widen the
* span because the law flattens near the upper taps.
let thr_low = $thr7
let thr_high = $thr0
if $thr7 gt $thr0
  let thr_low = $thr0
  let thr_high = $thr7
end
let span_low = first_dbm + 10*log10(thr_low/rise) - 1.5
let span_high = first_dbm + 10*log10(thr_high/rise) + 1.9

* Place three more levels so that the four cover the span with even gaps, the first
* level counting as an end when it lies within 0.3 dB of one.
let levels = vector(4)
let levels[0] = first_dbm
if first_dbm le span_low + 0.3
  let levels[1] = first_dbm + (span_high - first_dbm)/3
  let levels[2] = first_dbm + 2*(span_high - first_dbm)/3
  let levels[3] = span_high
else
  if first_dbm ge span_high - 0.3
    let levels[1] = span_low
    let levels[2] = span_low + (first_dbm - span_low)/3
    let levels[3] = span_low + 2*(first_dbm - span_low)/3
  else
    let levels[1] = span_low
    if first_dbm - span_low gt span_high - first_dbm
      let levels[2] = (span_low + first_dbm)/2
    else
      let levels[2] = (first_dbm + span_high)/2
    end
    let levels[3] = span_high
  end
end

* Hold each level one slot from 0.1 ns after a would-be clock edge.
let amps = 10^((levels - 10)/20)
let points = vector(20)
let points[0] = 0
let points[1] = 0
let points[2] = 0.1n
let points[3] = 0
let k = 0
while k lt 4
  let points[4 + 4*k] = 0.12n + 8n*k
  let points[5 + 4*k] = amps[k]
  let points[6 + 4*k] = 8.1n + 8n*k
  let points[7 + 4*k] = amps[k]
  let k = k + 1
end
alter @vamp[pwl] = points
delete all
save v(det) v(tap) v(rf_out) v(vdd)
resume

* det - tap 20 ps before the second edge after each level, and the fundamental at rf_out
* over the ten cycles ahead of it
let gap = v(det) - v(tap)
let in_phase = v(rf_out)*sin(2*3.14159265*19e9*time)
let quadrature = v(rf_out)*cos(2*3.14159265*19e9*time)
let k = 0
while k lt 4
  let read_at = 7.98n + 8n*k
  let window_from = read_at - 10/19e9
  meas tran read_gap find gap at=$&read_at
  meas tran read_i integ in_phase from=$&window_from to=$&read_at
  meas tran read_q integ quadrature from=$&window_from to=$&read_at
  let amplitude = 2*sqrt(read_i^2 + read_q^2)/(read_at - window_from)
  let level_dbm = 10*log10(amplitude^2/(2*50)/1m)
  let level_dv = read_gap - $quiet_gap
  let set_dbm = levels[k]
  echo "figure level{$&k}_set_dbm = $&set_dbm"
  echo "figure level{$&k}_dbm = $&level_dbm"
  echo "figure level{$&k}_dv_v = $&level_dv"
  let k = k + 1
end
echo "figure threshold0_v = $thr0"
echo "figure threshold7_v = $thr7"
.endc
.end
