omesteer states: S-parameters of the 1024 raw gain states
.include ../spice/vga_top.spice

* supply and ports
vdd vdd 0 {vdd}
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

* codes, set by the loop below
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

* calibration inputs parked on tap 0
vtap0 tap_sel0 0 {vdd}
vtap1 tap_sel1 0 0
vtap2 tap_sel2 0 0
vtap3 tap_sel3 0 0
vtap4 tap_sel4 0 0
vtap5 tap_sel5 0 0
vtap6 tap_sel6 0 0
vtap7 tap_sel7 0 0
vclk clk 0 0
* ladder reference: a bench current source with 10 Mohm of its own, which also gives the
* operating point a path at the lref pin, so no state needs gmin stepping
ilref 0 lref dc 18u
rlref lref 0 10meg

xdut rf_in rf_out code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 clk lref above vdd 0 vga_top

.control
set num_threads=1
set wr_singlescale
set appendwrite
shell rm -f states.txt

* read the logic high level of this corner
op
let vhigh = v(vdd)
set vh = "$&vhigh"
let idd = -1e3 * vdd#branch
echo "idd_ma = $&idd"

* sweep every state, 17.7 to 21.2 GHz in 0.1 GHz steps
foreach c1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = $vh * (floor($c1/1) % 2)
  let b1 = $vh * (floor($c1/2) % 2)
  let b2 = $vh * (floor($c1/4) % 2)
  let b3 = $vh * (floor($c1/8) % 2)
  let b4 = $vh * (floor($c1/16) % 2)
  alter vc1_0 dc = b0
  alter vc1_1 dc = b1
  alter vc1_2 dc = b2
  alter vc1_3 dc = b3
  alter vc1_4 dc = b4
  foreach c2 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let b0 = $vh * (floor($c2/1) % 2)
    let b1 = $vh * (floor($c2/2) % 2)
    let b2 = $vh * (floor($c2/4) % 2)
    let b3 = $vh * (floor($c2/8) % 2)
    let b4 = $vh * (floor($c2/16) % 2)
    alter vc2_0 dc = b0
    alter vc2_1 dc = b1
    alter vc2_2 dc = b2
    alter vc2_3 dc = b3
    alter vc2_4 dc = b4
    sp lin 36 17.7e9 21.2e9
    let code1 = 0 * real(frequency) + $c1
    let code2 = 0 * real(frequency) + $c2
    wrdata states.txt code1 code2 s_2_1 s_1_1
    destroy
  end
  echo "states: code 1 at $c1 done"
end
.endc
.end
