* omesteer comparator: offset referred to the detector, tap 0 and tap 7
.include ../spice/ind_q10.spice
.include ../spice/bias_cgm.spice
.include ../spice/power_det.spice
.include ../spice/ref_ladder.spice
.include ../spice/cmp_preamp.spice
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

* Lift det to the tap with a bench current. Through R2 and RL it stands in for the
* rectified current, and a current source leaves the detector network as it is.
idet 0 det dc 0

* Step the comparator input with a source in series with det, once a clock in the reset
* half. The detector network stays settled at the tap, so a decision sees exactly its own
* level with no lag of the network, and the kickback still lands on the real network.
vstep inp det pwl(0 0 1n 0)

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

* 250 MHz clock with 50 ps edges, decision k at 4.025 ns + k 4 ns
vclk clk 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
xpre inp tap pdet ptap vdd 0 cmp_preamp
xcmp ptap pdet clk above vdd 0 strongarm
xload above_buf above vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(det) v(tap) v(inp) v(above) v(rep) v(vdd)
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

* The trips are found in one transient a tap, in three phases that ngspice's stop ends
* on the output. A decision moves the trips of the next few by several mV against itself,
* so each fine ramp starts after eight equal decisions at a held level. A hold whose output
* changes is moved 2 mV further out and started again.
*   coarse: from +20 mV, 2 mV down a decision until the first below
*   falling: hold 0.5 mV above the last coarse above, then 0.25 mV down until the first below
*   rising: hold 0.5 mV below that, then 0.25 mV up until the first above
* A trip is read halfway between the last level of the old decision and the first of the new.
set t_first = 4.025e-9

foreach tapnum 0 7
  if $tapnum = 0
    alter vs0 dc = $vsel
    alter vs7 dc = 0
  else
    alter vs0 dc = 0
    alter vs7 dc = $vsel
  end

  * Put det on the tap with the bench current, from ops at two currents.
  alter idet dc = 0
  op
  let d_zero = v(det) - v(tap)
  set d_zero = "$&d_zero"
  alter idet dc = 15u
  op
  let d_inj = v(det) - v(tap)
  let d_zero = $d_zero
  let i_zero = -d_zero*15u/(d_inj - d_zero)
  set i_zero = "$&i_zero"
  alter idet dc = $i_zero
  op
  let d_set = v(det) - v(tap)
  set d_set = "$&d_set"
  destroy all

  foreach phase 1 2 3
    * Set the first schedule of the phase.
    if $phase = 1
      set next = 0
      set level_now = 20m
      set hold_level = 20m
      set hold = 1
      set step = -2m
      set steps = 30
      set away = 20m
    else
      let next = $j_trip + 1
      set next = "$&next"
      set level_now = $level_trip
      set hold = 8
      set steps = 40
      if $phase = 2
        let hold_level = $level_trip - $step + 0.5m
        set step = -0.25m
        set away = 2m
      else
        let hold_level = $level_trip - 0.5m
        set step = 0.25m
        set away = -2m
      end
      set hold_level = "$&hold_level"
    end

    set tries = 0
    set searching = 1
    while $searching = 1
      * Change the level 1 ns ahead of each decision.
      let points = vector(6 + 4*$steps)
      let points[0] = 0
      let points[1] = $level_now
      let points[2] = $t_first + 4n*$next - 1.05n
      let points[3] = $level_now
      let points[4] = points[2] + 0.1n
      let points[5] = $hold_level
      let n = 1
      while n le $steps
        let t_step = $t_first + 4n*($next + $hold - 1 + n) - 1.05n
        let points[2 + 4*n] = t_step
        let points[3 + 4*n] = $hold_level + $step*(n - 1)
        let points[4 + 4*n] = t_step + 0.1n
        let points[5 + 4*n] = $hold_level + $step*n
        let n = n + 1
      end
      alter @vstep[pwl] = points

      * Run until the output leaves the state of the hold. A decision shows at the output
      * by 2.3 ns after its clock edge, and the stop clears the saves too.
      delete all
      save v(det) v(tap) v(inp) v(above) v(rep) v(vdd)
      let t_watch = $t_first + 4n*$next + 2.3n
      let t_last = $t_first + 4n*($next + $hold - 1 + $steps) + 3n
      if $phase = 3
        stop when time gt $&t_watch when v(above) gt 0.6
      else
        stop when time gt $&t_watch when v(above) lt 0.6
      end
      stop when time gt $&t_last
      if $phase = 1
        tran 10p 1000n 0 50p
      else
        resume
      end

      * Find the decision that changed the output, and its level.
      let t_now = time[length(time) - 1]
      let j_trip = floor((t_now - $t_first)/4n)
      let ramp_from = $next + $hold - 1
      let level_trip = $hold_level + $step*max(j_trip - ramp_from, 0)
      set j_trip = "$&j_trip"
      set level_trip = "$&level_trip"
      let late = t_now - ($t_first + 4n*j_trip)
      if t_now gt $t_first + 4n*(ramp_from + $steps) + 2.9n
        echo "Error: tap $tapnum, phase $phase: the output never changed"
        quit
      end
      if late gt 2.9n
        echo "Error: tap $tapnum, phase $phase: the output changed after the next level"
        quit
      end
      if j_trip gt ramp_from
        set searching = 0
      else
        let tries = $tries + 1
        set tries = "$&tries"
        if tries gt 4
          echo "Error: tap $tapnum, phase $phase: no hold kept its decision"
          quit
        end
        let next = j_trip + 1
        let hold_level = $hold_level + $away
        set next = "$&next"
        set level_now = $level_trip
        set hold_level = "$&hold_level"
      end
    end

    * Keep where each phase ended, and 20 ps ahead of the first decision of each ramp.
    if $phase = 1
      set j_coarse = "$j_trip"
    end
    if $phase = 2
      set j_fall = "$j_trip"
      let t_hi = $t_first + 4n*($next + 8) - 20p
      set t_hi = "$&t_hi"
    end
    if $phase = 3
      set j_rise = "$j_trip"
      let t_lo = $t_first + 4n*($next + 8) - 20p
      set t_lo = "$&t_lo"
    end
  end
  delete all
  save v(det) v(tap) v(inp) v(above) v(rep) v(vdd)

  * Read the trips again from the recorded output and levels.
  let t_fall_from = $t_first + 4n*$j_coarse + 2.3n
  let t_fall_to = $t_first + 4n*$j_fall + 2.9n
  let t_rise_from = $t_first + 4n*$j_fall + 2.3n
  meas tran t_fall when v(above)=0.6 fall=last from=$&t_fall_from to=$&t_fall_to
  meas tran t_rise when v(above)=0.6 rise=last from=$&t_rise_from
  let j_fall = floor((t_fall - $t_first)/4n)
  let j_rise = floor((t_rise - $t_first)/4n)
  if j_fall ne $j_fall or j_rise ne $j_rise
    echo "Error: tap $tapnum: the recorded output disagrees with the search"
    quit
  end
  let level = v(inp) - v(det)
  let vdiff = v(det) - v(tap)
  let t_fall_new = $t_first + 4n*j_fall
  let t_fall_old = t_fall_new - 4n
  let t_rise_new = $t_first + 4n*j_rise
  let t_rise_old = t_rise_new - 4n
  meas tran fall_new find level at=$&t_fall_new
  meas tran fall_old find level at=$&t_fall_old
  meas tran rise_new find level at=$&t_rise_new
  meas tran rise_old find level at=$&t_rise_old
  let d_set = $d_set
  let off_fall = d_set + (fall_new + fall_old)/2
  let off_rise = d_set + (rise_new + rise_old)/2

  * Check the eight equal decisions ahead of each ramp and its trip.
  let t_hi_from = $t_hi - 4n*8 + 20p + 2.3n
  let t_lo_from = $t_lo - 4n*8 + 20p + 2.3n
  meas tran run_hi min v(above) from=$&t_hi_from to=$&t_fall_new
  meas tran run_lo max v(above) from=$&t_lo_from to=$&t_rise_new
  if run_hi lt 0.6 or run_lo gt 0.6
    echo "Error: tap $tapnum: a trip came without eight equal decisions ahead of it"
    quit
  end

  * kickback left ahead of each ramp
  meas tran k_hi find vdiff at=$t_hi
  meas tran k_lo find vdiff at=$t_lo

  * figures of this tap, with the hysteresis as the rising trip less the falling one
  let imbalance = $imbalance
  let dv0 = $dv0
  let offset_mv = 1e3*off_fall
  let offset_pct = 100*(off_fall + imbalance)/dv0
  let rise_mv = 1e3*off_rise
  let rise_pct = 100*(off_rise + imbalance)/dv0
  let hysteresis_mv = 1e3*(off_rise - off_fall)
  let hysteresis_pct = 100*(off_rise - off_fall)/dv0
  let kick_hi_mv = 1e3*(k_hi - d_set)
  let kick_lo_mv = 1e3*(k_lo - d_set)
  echo "offset_tap{$tapnum}_mv = $&offset_mv"
  echo "offset_tap{$tapnum}_pct = $&offset_pct"
  echo "offset_rise_tap{$tapnum}_mv = $&rise_mv"
  echo "offset_rise_tap{$tapnum}_pct = $&rise_pct"
  echo "hysteresis_tap{$tapnum}_mv = $&hysteresis_mv"
  echo "hysteresis_tap{$tapnum}_pct = $&hysteresis_pct"
  echo "kick_hi_tap{$tapnum}_mv = $&kick_hi_mv"
  echo "kick_lo_tap{$tapnum}_mv = $&kick_lo_mv"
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
