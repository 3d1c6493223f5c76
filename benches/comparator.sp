* omesteer comparator: offset referred to the detector, tap 0 and tap 7
.include ../spice/ind_q10.spice
.include ../spice/bias_cgm.spice
.include ../spice/power_det.spice
.include ../spice/ref_ladder.spice
.include ../spice/strongarm.spice
.include sg13g2_stdcell.spice
.param lref=18u

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* quiet detector and the ladder, so that both inputs see their own networks
rload rf_out 0 25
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

* Lift det toward the tap with a bench current. Through R2 and RL it stands in for the
* rectified current, and a current source leaves the detector network as it is.
idet 0 det dc 0
irdet 0 det pwl(0 0 12n 0 92n 3u 172n 0)

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

* 250 MHz clock with 50 ps edges, rising at 12 ns + k 4 ns
vclk clk 0 pulse(0 {vdd} 12n 50p 50p 1.95n 4n)
xcmp det tap clk above vdd 0 strongarm
xload above_buf above vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(det) v(tap) v(above) v(rep) v(vdd)
option klu

* quiet levels with the clock stopped, tap 0 selected
op
let dv0 = v(tap) - v(det)
let vsel = v(vdd)
let ref_dc = @ilref[dc]
set dv0 = "$&dv0"
set vsel = "$&vsel"
set ref_dc = "$&ref_dc"
alter ilref dc = 0
op
let imbalance = v(rep) - v(det)
set imbalance = "$&imbalance"
alter ilref dc = $ref_dc
destroy all

* Centre the ramp on the trip of each tap. Ops at two bench currents give the static
* difference det - tap, which is linear in the current because the comparator draws none.
foreach tapnum 0 7
  if $tapnum = 0
    alter vs0 dc = $vsel
    alter vs7 dc = 0
  else
    alter vs0 dc = 0
    alter vs7 dc = $vsel
  end
  alter idet dc = 0
  op
  let d_zero = v(det) - v(tap)
  set d_zero = "$&d_zero"
  alter idet dc = 15u
  op
  let d_inj = v(det) - v(tap)
  let d_zero = $d_zero
  let slope = (d_inj - d_zero)/15u
  let i_base = -d_zero/slope - 1.5u
  set slope = "$&slope"
  set i_base = "$&i_base"
  alter idet dc = $i_base
  echo "tap $tapnum: ramp of 3 uA from $i_base A"

  tran 10p 172n 0 50p
  let ramp = 3u
  let d_zero = $d_zero
  let slope = $slope
  let i_base = $i_base
  let vdiff = v(det) - v(tap)

  * trip edges: above rises on the way up and falls on the way down
  meas tran t_rise when v(above)=0.6 rise=1 from=14n
  meas tran t_fall when v(above)=0.6 fall=1 from=92n
  let e_rise = floor((t_rise - 12.025n)/4n)*4n + 12.025n
  let e_fall = floor((t_fall - 12.025n)/4n)*4n + 12.025n
  let i_rise = i_base + ramp*(e_rise - 12n)/80n
  let i_fall = i_base + ramp - ramp*(e_fall - 92n)/80n
  let off_rise = d_zero + slope*i_rise
  let off_fall = d_zero + slope*i_fall
  let offset = (off_rise + off_fall)/2
  let imbalance = $imbalance
  let dv0 = $dv0
  let offset_pct = 100*(offset + imbalance)/dv0

  * kickback left 20 ps before a decision, 8 clocks from either end of the ramp
  meas tran k_lo find vdiff at=43.98n
  meas tran k_hi find vdiff at=123.98n
  let s_lo = d_zero + slope*(i_base + ramp*31.98n/80n)
  let s_hi = d_zero + slope*(i_base + ramp - ramp*31.98n/80n)

  * figures of this tap
  let offset_mv = 1e3*offset
  let hysteresis_mv = 1e3*(off_fall - off_rise)
  let kick_hi_mv = 1e3*(k_hi - s_hi)
  let kick_lo_mv = 1e3*(k_lo - s_lo)
  if $tapnum = 0
    let static_mv = 1e3*(d_zero + slope*15u)
    echo "static_mv = $&static_mv"
    echo "offset_mv = $&offset_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
    echo "kick_hi_mv = $&kick_hi_mv"
    echo "kick_lo_mv = $&kick_lo_mv"
    echo "offset_tap0_pct = $&offset_pct"
  else
    echo "offset_tap7_mv = $&offset_mv"
    echo "hysteresis_tap7_mv = $&hysteresis_mv"
    echo "kick_hi_tap7_mv = $&kick_hi_mv"
    echo "kick_lo_tap7_mv = $&kick_lo_mv"
    echo "offset_tap7_pct = $&offset_pct"
  end
  destroy all
end

* quiet levels of this run
let dv0 = $dv0
let imbalance = $imbalance
let dv0_mv = 1e3*dv0
let imbalance_mv = 1e3*imbalance
echo "dv0_mv = $&dv0_mv"
echo "imbalance_mv = $&imbalance_mv"
.endc
.end
