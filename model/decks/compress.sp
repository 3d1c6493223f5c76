* omesteer model: gain compression of the whole circuit at 19 GHz
.include header.spice
.include cells.spice
.include vga_top_rf.spice
.include sg13g2_stdcell.spice
.param lref=18u

* supply
vdd vdd 0 {vdd}

* codes, set by the control section
vc1_0 code1_0 0 dc 0
vc1_1 code1_1 0 dc 0
vc1_2 code1_2 0 dc 0
vc1_3 code1_3 0 dc 0
vc1_4 code1_4 0 dc 0
vc2_0 code2_0 0 dc 0
vc2_1 code2_1 0 dc 0
vc2_2 code2_2 0 dc 0
vc2_3 code2_3 0 dc 0
vc2_4 code2_4 0 dc 0

* tap 0 selected, comparator clock parked low
vt0 tap_sel0 0 {vdd}
vt1 tap_sel1 0 0
vt2 tap_sel2 0 0
vt3 tap_sel3 0 0
vt4 tap_sel4 0 0
vt5 tap_sel5 0 0
vt6 tap_sel6 0 0
vt7 tap_sel7 0 0
vclk clk 0 0

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

* pilot behind 50 ohm, 50 ohm load
vin src 0 dc 0 sin(0 1m 19e9)
rsrc src rf_in 50
rload rf_out 0 50

* The analog top comes without its StrongARM. Its clock would stay parked here, and it
* loads only the preamplifier's outputs, which rf_out does not see. With it the compression
* read within 0.0004 dB at tt and the deck took 22% longer.

* circuit
xtop rf_in rf_out code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 clk lref above vdd 0 vga_top

.control
save v(rf_out) v(vdd)

* Keep the default sparse solver. With KLU the first time step of some states stopped
* with 'timestep too small' (a mismatch sample, and a detector with a wrong lift net).

op
let vsel = v(vdd)
set vsel = "$&vsel"
destroy all

* Integrate trapezoidally. Gear damps the 19 GHz output.
option method=trap reltol=1e-4 trtol=1

* points: pilot available at rf_in (dBm), stage-1 code, stage-2 code
@POINTS@

* Run each state twice from its operating point, at the pilot level and 20 dB below,
* and compare the fundamentals at rf_out over the five cycles that end at 0.6 ns. The
* start-up has the same shape in both runs, so it drops out of the ratio although the
* output has not settled. Both runs use one copy of the circuit, because a second copy
* would draw its own mismatch. Steps of at most 0.8 ps keep the two runs on nearly the
* same time points, within 0.0015 dB of one run of two copies at tt, where 1 ps read up
* to 0.005 dB low.
let count = length(pilot_dbm)
let index = 0
while index lt count
  let code1 = code1_list[index]
  let code2 = code2_list[index]
  let bit = 0
  while bit lt 5
    let on1 = $vsel*(floor(code1/2^bit) % 2)
    let on2 = $vsel*(floor(code2/2^bit) % 2)
    set bit = "$&bit"
    alter vc1_$bit dc = on1
    alter vc2_$bit dc = on2
    let bit = bit + 1
  end

  let out_dbm = vector(2)
  let run = 0
  while run lt 2
    let source_dbm = pilot_dbm[index] - 20*(1 - run)
    let amplitude = sqrt(8*50*1m*10^(source_dbm/10))
    alter vin sin = [ 0 $&amplitude 19e9 ]
    tran 1p 0.6n 0 0.8p
    let in_phase = v(rf_out)*sin(2*3.14159265*19e9*time)
    let quadrature = v(rf_out)*cos(2*3.14159265*19e9*time)
    let window_from = 0.6n - 5/19e9
    meas tran out_i integ in_phase from=$&window_from to=0.6n
    meas tran out_q integ quadrature from=$&window_from to=0.6n
    let out_amplitude = 2*sqrt(out_i^2 + out_q^2)/(0.6n - window_from)
    let out_dbm[run] = 10*log10(out_amplitude^2/(2*50)/1m)
    destroy all
    let run = run + 1
  end

  let small_gain = out_dbm[0] - (pilot_dbm[index] - 20)
  let drop = small_gain - (out_dbm[1] - pilot_dbm[index])
  set index = "$&index"
  echo "figure point{$index}_gain_db = $&small_gain"
  echo "figure point{$index}_compression_db = $&drop"
  let index = index + 1
end
.endc
.end
