* omesteer output compression at 19 GHz, maximum gain
.include ../spice/vga_top.spice
.include fixture_max_gain.inc
.param lref=18u

* Integrate trapezoidally at 1 ps steps. Gear damped the 19 GHz output: at tt it read
* the small-signal gain 0.14 dB and the 1-dB point 0.33 dB off a 0.5 ps reference even
* at trtol 1, where 1 ps steps read within 0.02 dB.
.options method=trap reltol=1e-4 trtol=1

* supply, source and load
vdd vdd 0 {vdd}
vin src 0 dc 0 sin(0 1m 19e9)
rsrc src rf_in 50
rload rf_out 0 50

.control
set num_threads=1
* Step the available input power: three small-signal levels, then 1 dB steps from -21 dBm
* through the compression knee of every corner, which holds the pilot's top window at
* -20 dBm. No corner compresses by 1 dB below -21 dBm, so levels there are not run.
let index = 0
foreach pin -56 -48 -40 -21 -20 -19 -18 -16 -14
  let amplitude = sqrt(8*50*1e-3*10^($pin/10))
  alter vin sin = [ 0 $&amplitude 19e9 ]
  tran 1p 1.5n 0 1p
  linearize v(rf_out)
  set file = "compress_{$&index}.txt"
  wrdata $file v(rf_out)
  echo "$pin" > "compress_{$&index}.pin"
  let index = index + 1
end
.endc
