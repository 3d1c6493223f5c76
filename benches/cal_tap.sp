* omesteer calibration of one tap, whole circuit with cal_ctrl
.include ../spice/vga_top.spice
.include cal_logic.inc
.param lref=18u

* supply
vdd vdd 0 {vdd}

* Integrate at reltol 5e-4. Over 20 ns of pilot, reltol 1e-3 read the detector 3.0% of dV0
* below a 1 ps reference at tt, 7e-4 read 2.1% low and 5e-4 1.4% low (1.2% at slow_cold).
* A 2 ps cap would hold the 1 us wait to 2 ps steps as well.
.options method=trap reltol=5e-4

* KLU gives the same solution as the default sparse solver in about a tenth less time.
.options klu

* circuit: the pilot drives rf_in behind 50 ohm, the output sees 50 ohm
xtop rf_in rf_out code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 clk lref above vdd 0 vga_top
rload rf_out 0 50

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

.control
set num_threads=1
save v(xtop.det) v(xtop.tap) v(entry_write) v(pilot_en) v(cal_fail) v(cal_done) v(vdd) i(vdd) v(pilot_up) v(pilot_ack)
* end the run once entry 0 is stored or the logic gives up, else at the time-out
stop when v(entry_write) > 0.6
stop when v(cal_fail) > 0.6
tran 50p 4u

* quiet level of the detector in the wait, after the bias has settled
meas tran quiet avg v(xtop.det) from=0.6u to=1.0u
meas tran search_start when v(pilot_en)=0.6 rise=1
meas tran stored when v(entry_write)=0.6 rise=1

* Chosen state: the last clock before its deciding edge. That edge came one slot before the
* write, because the logic takes each decision at the end of the next slot.
let window_end = stored - 8e-9
let window_start = stored - 12e-9
meas tran chosen avg v(xtop.det) from=$&window_start to=$&window_end
meas tran threshold avg v(xtop.tap) from=$&window_start to=$&window_end
let err_db = 10*log10((chosen - quiet)/(threshold - quiet))
let supply_power = -v(vdd)*i(vdd)
meas tran supply_watts avg supply_power from=$&search_start to=$&stored
let supply_mw = supply_watts*1e3
let search_us = (stored - search_start)*1e6
let dv_chosen = chosen - quiet
let dv_threshold = threshold - quiet
echo "dv_chosen = $&dv_chosen"
echo "dv_threshold = $&dv_threshold"
echo "search_us = $&search_us"
echo "err_db = $&err_db"
echo "supply_mw = $&supply_mw"
.endc
