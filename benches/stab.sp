omesteer stab: Edwards-Sinsky mu from 0.5 to 60 GHz over 124 states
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

* read the logic high level of this corner
op
let vhigh = v(vdd)
set vh = "$&vhigh"
set least = 1e9
set least_ghz = 0
set least_code1 = 0
set least_code2 = 0
set least_rf = 1e9
set least_rf_ghz = 0
set least_rf_code1 = 0
set least_rf_code2 = 0

* Walk 124 states: every code 1 at code 2 of 0 and 31, then codes 2 of 1 to 30 at code 1 of
* 0 and 31, so the four corner states are run once.
set index = 0
while $index < 124
  if $index < 64
    let code1 = $index % 32
    let code2 = 31 * floor($index / 32)
  else
    let code1 = 31 * floor(($index - 64) / 30)
    let code2 = 1 + ($index - 64) % 30
  end
  set c1 = "$&code1"
  set c2 = "$&code2"

  * set the code bits
  let bit = $vh * (code1 % 2)
  alter vc1_0 dc = bit
  let bit = $vh * (floor(code1 / 2) % 2)
  alter vc1_1 dc = bit
  let bit = $vh * (floor(code1 / 4) % 2)
  alter vc1_2 dc = bit
  let bit = $vh * (floor(code1 / 8) % 2)
  alter vc1_3 dc = bit
  let bit = $vh * floor(code1 / 16)
  alter vc1_4 dc = bit
  let bit = $vh * (code2 % 2)
  alter vc2_0 dc = bit
  let bit = $vh * (floor(code2 / 2) % 2)
  alter vc2_1 dc = bit
  let bit = $vh * (floor(code2 / 4) % 2)
  alter vc2_2 dc = bit
  let bit = $vh * (floor(code2 / 8) % 2)
  alter vc2_3 dc = bit
  let bit = $vh * floor(code2 / 16)
  alter vc2_4 dc = bit
  sp dec 100 0.5e9 60e9

  * Edwards-Sinsky mu
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let s11_conj = real(s_1_1) - j(imag(s_1_1))
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * s11_conj) + mag(s_1_2 * s_2_1))
  let mu_state = vecmin(mu)
  let at_ghz = vecmax((mu eq mu_state) * real(frequency)) / 1e9

  * The least mu sits at 0.5 GHz in every state, where the input MIM reflects, so the
  * least above 2 GHz is kept as well to show the margin near the band.
  let mu_above = mu + 1e3 * (real(frequency) lt 2e9)
  let mu_rf = vecmin(mu_above)
  let at_rf_ghz = vecmax((mu_above eq mu_rf) * real(frequency)) / 1e9
  echo "state ($c1, $c2): least mu $&mu_state at $&at_ghz GHz, above 2 GHz $&mu_rf at $&at_rf_ghz GHz"

  * keep the worst state
  if mu_state < $least
    set least = "$&mu_state"
    set least_ghz = "$&at_ghz"
    set least_code1 = $c1
    set least_code2 = $c2
  end
  if mu_rf < $least_rf
    set least_rf = "$&mu_rf"
    set least_rf_ghz = "$&at_rf_ghz"
    set least_rf_code1 = $c1
    set least_rf_code2 = $c2
  end
  destroy
  let next = $index + 1
  set index = "$&next"
end

echo "rf_mu_code1 = $least_rf_code1"
echo "rf_mu_code2 = $least_rf_code2"
echo "rf_mu_frequency_ghz = $least_rf_ghz"
echo "rf_mu_min = $least_rf"
echo "least_mu_code1 = $least_code1"
echo "least_mu_code2 = $least_code2"
echo "least_mu_frequency_ghz = $least_ghz"
echo "mu_min = $least"
.endc
.end
