* omesteer supply tone at maximum gain
.include ../spice/vga_top.spice
.include fixture_max_gain.inc
.param lref=18u

* supply with a 10 mV tone at 50 MHz behind 0.1 ohm
vdd vdd_pin 0 dc {vdd} sin({vdd} 10m 50e6)
rsup vdd_pin vdd 0.1

* Integrate trapezoidally with steps of at most 1 ps. At slow_cold this reads the sideband
* within 0.02 dB of 0.5 ps steps at trtol 1, where gear with 2 ps steps read 0.18 dB high
* and took longer. trtol stays at its default: at 1 it took 2.7 times as long.
.options method=trap reltol=1e-4

* -30 dBm available at 19 GHz, 50 ohm load
vin src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10^(-30/10))} 19e9)
rsrc src rf_in 50
rload rf_out 0 50

.control
set num_threads=1
* settle for 5 ns, then keep one period of the tone
tran 2p 25n 5n 1p
linearize v(rf_out)
wrdata supply_out.txt v(rf_out)
.endc
