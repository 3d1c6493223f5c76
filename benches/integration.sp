* omesteer integration accuracy: detector output under the pilot against a 1 ps reference
.include ../spice/vga_top.spice
.param lref=18u

* supply
vdd vdd 0 {vdd}

* codes 31 and 31, tap 0
vc10 code1_0 0 {vdd}
vc11 code1_1 0 {vdd}
vc12 code1_2 0 {vdd}
vc13 code1_3 0 {vdd}
vc14 code1_4 0 {vdd}
vc20 code2_0 0 {vdd}
vc21 code2_1 0 {vdd}
vc22 code2_2 0 {vdd}
vc23 code2_3 0 {vdd}
vc24 code2_4 0 {vdd}
vt0 tap_sel0 0 {vdd}
vt1 tap_sel1 0 0
vt2 tap_sel2 0 0
vt3 tap_sel3 0 0
vt4 tap_sel4 0 0
vt5 tap_sel5 0 0
vt6 tap_sel6 0 0
vt7 tap_sel7 0 0

* clock running, 250 MHz from 50 ohms into a kit buffer, as in the calibration
vclk_src clk_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rclk clk_src clk_in 50
xclk clk clk_in vdd 0 sg13g2_buf_4

* ladder reference as the calibration bench has it
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

* -40 dBm available at 19 GHz from 50 ohms, 50 ohm load
vin src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10^(-40/10))} 19e9)
rsrc src rf_in 50
rload rf_out 0 50

xtop rf_in rf_out code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 clk lref above vdd 0 vga_top

.control
set num_threads=1
save v(xtop.det) v(xtop.tap)

* quiet level and tap-0 swing from the operating point
op
let quiet = v(xtop.det)
let dv0 = v(xtop.tap) - v(xtop.det)
set quiet = "$&quiet"
set dv0 = "$&dv0"
destroy all

* reference: trapezoidal at reltol 1e-4 with 1 ps steps
option method=trap reltol=1e-4 trtol=7
tran 1p 20n 0 1p
meas tran det_reference avg v(xtop.det) from=16n to=20n
set reference = "$&det_reference"
rusage trantime tranpoints
destroy all

* the calibration bench, whose XSPICE bridges pull trtol down to 1
option method=trap reltol=5e-4 trtol=1
tran 50p 20n
meas tran det_calibration avg v(xtop.det) from=16n to=20n
let error_pct = 100 * (det_calibration - $reference) / $dv0
echo "calibration_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

* the calibration bench's earlier settings
option method=trap reltol=7e-4 trtol=1
tran 50p 20n
meas tran det_reltol7 avg v(xtop.det) from=16n to=20n
let error_pct = 100 * (det_reltol7 - $reference) / $dv0
echo "reltol7e4_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

option method=trap reltol=1e-3 trtol=1
tran 50p 20n
meas tran det_reltol10 avg v(xtop.det) from=16n to=20n
let error_pct = 100 * (det_reltol10 - $reference) / $dv0
echo "reltol1e3_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

* the same with 2 ps steps
option method=trap reltol=1e-3 trtol=1
tran 50p 20n 0 2p
meas tran det_calibration_capped avg v(xtop.det) from=16n to=20n
let error_pct = 100 * (det_calibration_capped - $reference) / $dv0
echo "calibration_capped_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

* the sign-off default in decks without bridges, where trtol stays at 7
option method=gear reltol=1e-4 trtol=7
tran 50p 20n
meas tran det_default avg v(xtop.det) from=16n to=20n
let error_pct = 100 * (det_default - $reference) / $dv0
echo "default_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

* the sign-off default with trtol at 1
option method=gear reltol=1e-4 trtol=1
tran 50p 20n
meas tran det_default_trtol1 avg v(xtop.det) from=16n to=20n
let error_pct = 100 * (det_default_trtol1 - $reference) / $dv0
echo "default_trtol1_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

* the sign-off default with 2 ps steps, as the supply and compression benches run
option method=gear reltol=1e-4 trtol=7
tran 50p 20n 0 2p
meas tran det_default_capped avg v(xtop.det) from=16n to=20n
let error_pct = 100 * (det_default_capped - $reference) / $dv0
echo "default_capped_error_pct = $&error_pct"
rusage trantime tranpoints
destroy all

let dv0_mv = 1e3 * $dv0
let swing_mv = 1e3 * ($reference - $quiet)
echo "dv0_mv = $&dv0_mv"
echo "swing_mv = $&swing_mv"
.endc
.end
