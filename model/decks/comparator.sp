* omesteer model: comparator offset at tap 0 and tap 7, falling trip
.include header.spice
.include cells.spice
.include @IND_Q10@
.include sg13g2_stdcell.spice
.param lref=18u

* Keep the bias, the detector, the ladder and the preamplifier first and in this order,
* as in the ladder deck, so that a mismatch sample draws the same devices.

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* quiet detector and the ladder, so that both inputs see their own networks
rload rf_out 0 25
xdet rf_out ldet det rep vbdrv vbdet vdd 0 power_det
xldet vdd ldet ind_q10 l=1.1n
xlad rep lref tap s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 ref_ladder
vs0 s0 0 dc {vdd}
vs1 s1 0 dc 0
vs2 s2 0 dc 0
vs3 s3 0 dc 0
vs4 s4 0 dc 0
vs5 s5 0 dc 0
vs6 s6 0 dc 0
vs7 s7 0 dc 0

* Lift det to the tap with a bench current, which leaves the detector network as it is,
* and step the comparator input with a source in series with det. The network stays
* settled, and the kick still lands on it.
idet 0 det dc 0
vstep inp det dc 0 pwl(0 0 1n 0)

* ladder reference: a bench current source with 10 Mohm and 0.1 pF of its own
ilref 0 lref {lref}
rlref lref 0 10meg
clref lref 0 0.1p

* 250 MHz clock with 50 ps edges, decision j at 4.025 ns + j 4 ns
vclk clk 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
xpre inp tap pdet ptap vdd 0 cmp_preamp
xcmp ptap pdet clk above vdd 0 strongarm
xload above_buf above vdd 0 sg13g2_buf_1

* Start the output latch at above, which the first hold asks for. A balanced latch from
* an operating point with mismatch can stop a transient at its first step.
.ic v(xcmp.q)={vdd} v(xcmp.qb)=0

.control
save v(det) v(tap) v(above) v(vdd)
option klu

op
let vsel = v(vdd)
let half = v(vdd)/2
set vsel = "$&vsel"
set half = "$&half"
destroy all

* One transient a tap. A ramp holds its level for a run of decisions, then steps it once
* a decision until the first below, and ngspice's stop ends the run there. A hold that
* already reads below is moved 2 mV up and started again. Tap 0 is found by a 1 mV ramp
* from +8 mV and a 0.25 mV ramp from just above its last above level, and tap 7 by a
* 0.25 mV ramp from 1.25 mV above tap 0's trip. A trip lies halfway between the last
* level above and the first below.
set t_first = 4.025e-9
set trip0 = 0

foreach tapnum 0 7
  alter vs0 dc = 0
  alter vs$tapnum dc = $vsel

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

  * ramps 1 (coarse) and 2 (fine)
  if $tapnum = 0
    set phases = ( 1 2 )
  else
    set phases = ( 2 )
  end

  set started = 0
  foreach phase $phases
    * schedule of this ramp
    if $started = 0
      set next = 0
      set level_now = 0
    else
      let next = $j_trip + 1
      set next = "$&next"
      set level_now = $level_trip
    end
    if $phase = 1
      set hold = 2
      set step = -1m
      set steps = 24
      set hold_level = 8m
    else
      set hold = 4
      set step = -0.25m
      set steps = 16
      if $tapnum = 0
        let hold_level = $level_trip - $step_last + 0.5m
      else
        let hold_level = $trip0 - $d_set + 1.25m
      end
      set hold_level = "$&hold_level"
    end

    set tries = 0
    set searching = 1
    while $searching = 1
      * Change the level 1.05 ns ahead of each decision.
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

      * Run until the output falls. A decision shows at the output by 2.3 ns after its
      * edge, and the stop clears the saves too. ngspice reports the first stop of a run
      * as 'Too many iterations without convergence', and the run resumes from it normally.
      delete all
      save v(det) v(tap) v(above) v(vdd)
      let t_watch = $t_first + 4n*$next + 2.3n
      let t_last = $t_first + 4n*($next + $hold - 1 + $steps) + 3n
      stop when time gt $&t_watch when v(above) lt $half
      stop when time gt $&t_last
      if $started = 0
        tran 10p 1000n 0 50p
        set started = 1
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
      if t_now gt $t_first + 4n*(ramp_from + $steps) + 2.9n
        echo "Error: tap $tapnum, ramp $phase: the output never fell"
        quit
      end
      let late = t_now - ($t_first + 4n*j_trip)
      if late gt 2.9n
        echo "Error: tap $tapnum, ramp $phase: the output fell after the next level"
        quit
      end
      if j_trip gt ramp_from
        set searching = 0
      else
        let tries = $tries + 1
        set tries = "$&tries"
        if tries gt 4
          echo "Error: tap $tapnum, ramp $phase: no hold stayed above"
          quit
        end
        let next = j_trip + 1
        let hold_level = $hold_level + 2m
        set next = "$&next"
        set level_now = $level_trip
        set hold_level = "$&hold_level"
      end
    end
    set step_last = $step
  end

  * trip of this tap, det - tap with the input halfway between the last two levels
  let offset = $d_set + $level_trip - $step_last/2
  set offset = "$&offset"
  if $tapnum = 0
    set trip0 = $offset
  end
  echo "figure offset{$tapnum}_v = $offset"
  delete all
  destroy all
  alter vs$tapnum dc = 0
  alter vs0 dc = $vsel
end
.endc
.end
