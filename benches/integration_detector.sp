* omesteer integration accuracy of the detector bench against a 0.5 ps reference
.include ../spice/ind_q10.spice
.include ../spice/bias_cgm.spice
.include ../spice/power_det.spice
.include ../spice/ref_ladder.spice
.param lref=18u

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* -24 dBm at rf_out from 50 ohm into 50 ohm, near tap 0, from 1 ns
vin src 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*10^(-24/10))} 19e9 1n)
rsrc src rf_out 50
rload rf_out 0 50

* detector, ladder on tap 0 and the comparator input capacitance, as in the detector bench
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
cin_det det 0 47f
cin_tap tap 0 47f

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

.control
set num_threads=1
save v(det) v(tap)

* tap-0 swing from the operating point
op
let dv0 = v(tap) - v(det)
set dv0 = "$&dv0"
destroy all

* reference: trapezoidal at reltol 1e-4 with 0.5 ps steps
option method=trap reltol=1e-4 klu
tran 0.5p 12n 0 0.5p
meas tran det_reference avg v(det) from=10n to=12n
set reference = "$&det_reference"
rusage trantime tranpoints
destroy all

* the detector bench: trapezoidal at reltol 1e-4 with 1 ps steps
option method=trap reltol=1e-4
tran 1p 12n 0 1p
meas tran det_bench avg v(det) from=10n to=12n
let error_pct = 100*(det_bench - $reference)/$dv0
echo "bench_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

* the sign-off default with 2 ps steps, which the detector bench ran before
option method=gear reltol=1e-4
tran 2p 12n 0 2p
meas tran det_gear avg v(det) from=10n to=12n
let error_pct = 100*(det_gear - $reference)/$dv0
echo "gear_capped_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

let dv0_mv = 1e3*$dv0
echo "dv0_mv = $&dv0_mv"
.endc
.end
