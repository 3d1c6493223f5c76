omesteer datasheet
==================

omesteer is a variable-gain amplifier for the receive channel of a 17.7 to 21.2 GHz SATCOM phased-array beamformer on IHP SG13G2. It gives 32 gain states 0.5 dB apart over a 15.5 dB range, linear in dB, from one 1.2 V supply. Two current-steering cascode stages give 1024 raw states, and at power-up the IP picks the 32 that best fit the ladder while you apply a 19 GHz pilot tone. After calibration you select a state with gain_sel.

Block diagram
-------------

::

   rf_in --Lg--+--[stage1]--Ld1--+--[stage2]--Ld2--+--[out_buffer]--+--> rf_out (50 ohm)
               Ls1     ^ code1[4:0]       ^ code2[4:0]                |
                       |                  |                    [power_det]--Ldet
   [bias_cgm]  vb1 vb2 vcas vbsf vbdrv vbdet                    det |  rep
                       |                  |                         |    \
        [cal_ctrl] <-above- [strongarm] <- [cmp_preamp] <-tap- [ref_ladder] <-- lref
   clk, rst_n, pilot_ack, gain_sel --> cal_ctrl --> pilot_en, pilot_up, cal_done, cal_fail

Each stage is an nMOS cascode whose common-gate device is split into a main device and five binary pairs. A code bit steers its pair's current to the load tank or to the supply, so the code sets the share of the stage current that reaches the load while the stage current stays constant. Stage 1 is the coarse stage and stage 2 the fine stage. A constant-gm bias sets every current, and a source follower drives 50 ohms.

The calibration path is a square-law pMOS detector at rf_out with a quiet replica, an rppd ladder of eight taps 0.5 dB apart in output power, a static preamplifier and a StrongARM comparator clocked at 250 MHz. The calibration logic cal_ctrl is synthesisable SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - RF input, 50 ohm, AC-coupled on chip
   * - rf_out
     - output
     - RF output into 50 ohm, AC-coupled on chip
   * - vdd, vss
     - supply
     - 1.2 V supply (1.14 to 1.26 V) and ground, shared with the beamformer's logic
   * - clk
     - input
     - 250 MHz clock of the comparator and of cal_ctrl
   * - rst_n
     - input
     - Active-low reset. Asserting it clears the table and starts a new calibration on release. Its release is synchronised to clk.
   * - lref
     - input
     - Ladder reference current, 18 uA into the pin
   * - gain_sel[4:0]
     - input
     - Gain state after calibration, 0 for the highest gain and 31 for the lowest
   * - pilot_en
     - output
     - High while the pilot is wanted. The pilot starts at -56 dBm at rf_in when it rises.
   * - pilot_up
     - output
     - Request for 4 dB more pilot, held until pilot_ack is high
   * - pilot_ack
     - input
     - Answer of the pilot source, high once the new level has settled and low again after pilot_up falls. It is synchronised to clk.
   * - cal_done
     - output
     - High once all 32 entries are stored, until the next reset
   * - cal_fail
     - output
     - High if the calibration could not complete, until the next reset

The inductors Lg (0.55 nH), Ls1 (0.16 nH), Ld1 (0.41 nH), Ld2 (0.32 nH) and Ldet (1.1 nH) lie outside the core and are modelled with a Q of 10 at 19 GHz.

Operation
---------

After cal_done, gain_sel picks one of the 32 stored states, and both stage codes follow within two clock cycles. Entry 0 is the highest calibrated gain, between 0 and 4 dB below the highest raw state, and each further entry is 0.5 dB lower. The table keeps its states until the next reset, and the pilot is not needed once cal_done is high.

Calibration sequence
--------------------

You start a calibration by releasing rst_n with clk running, lref applied and the pilot source connected behind 50 ohm at rf_in.

1. cal_ctrl waits 256 clocks (1.02 us) so that the bias settles, then asserts pilot_en. The pilot source must then deliver a 19 GHz tone of -56 dBm at rf_in.
2. Level set. With both codes at 31, cal_ctrl compares the detector with tap 0. While the output lies below tap 0 it asks for 4 dB more through pilot_up, at most six times.
3. Targets 0 to 31 use tap k mod 8. Before targets 8, 16 and 24 cal_ctrl asks for 4 dB more, so the four windows of eight targets lie 4 dB apart in pilot.
4. For each target, stage 2 is set to 31 and stage 1 walks down from its last code until the output lies below the tap, then steps back up by one. Entry 0 strides four codes at a time before it steps back up one code at a time. Stage 2 then walks down from 31 until the output lies below the tap, and that state is stored.
5. cal_done is asserted and pilot_en released.

cal_ctrl compares once every two clocks (8 ns), and each state is held one such slot before the comparator judges it. The comparator's decision is captured on the falling edge of the first clock of each slot.

.. list-table:: Pilot handshake
   :header-rows: 1
   :widths: 30 70

   * - Step
     - What happens
   * - cal_ctrl asserts pilot_up
     - only once pilot_ack is low
   * - The source raises the pilot by exactly 4 dB
     - and asserts pilot_ack once the new level has settled
   * - cal_ctrl releases pilot_up
     - when it sees pilot_ack high, and starts the next comparison
   * - The source releases pilot_ack
     - after pilot_up falls

.. list-table:: cal_fail conditions
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Meaning
   * - The output already lies above tap 0 at the first comparison
     - The pilot is too strong at -56 dBm
   * - The output still lies below tap 0 after six raises
     - The pilot is too weak or the gain too low
   * - Stage 2 reaches code 0 with the output still above the tap
     - The fine stage cannot reach the target
   * - pilot_ack does not rise, or does not fall, within 256 clocks
     - The pilot source does not answer

With the model's table of the typical corner, the logic bench's normal case runs 1121 clocks (4.48 us) from the release of rst_n to cal_done, with a pilot source that acknowledges four clocks after each request and five raises in the level set (the logic bench of the same sign-off run). About 1 us of that is the wait, and the search under the pilot takes the rest.

Electrical characteristics
--------------------------

Every figure below but the two rows marked fast_hot_low comes from one run, ``signoff run signoff/omesteer.toml`` in the clean-clone ``.ci/run`` of this release, at the corners tt (1.2 V, 27 C), slow (ss, 1.14 V, 85 C), slow_cold (ss, 1.14 V, -40 C) and fast (ff, 1.26 V, -40 C). Minimum and maximum are taken over the corners that the row names, and the typical value is the tt figure.

These four corners do not bound the operating range of 1.14 to 1.26 V and -40 to 85 C, because they hold fast silicon only at -40 C. Fast silicon at 85 C runs the constant-gm bias at its highest current and the stages at their lowest gain. It draws more than the maximum analog supply power given below: at 1.14 V the analog rail draws 28.52 mA at its operating point, 32.51 mW (codes 0 and 0, tap 0 selected, clock parked low, lref 18 uA from a current source, 50 ohm on rf_in and rf_out, no signal), and at 1.26 V it draws more than 32 mW as well, which no run of the project has measured. It also gives less gain and a worse input match than the minimum and maximum shown. The rows marked fast_hot_low give those two figures at ff, 1.14 V, 85 C with fast passives. They and the supply current at 1.14 V come from the states bench of the crossed-corner review on the circuit of this release, ``signoff sim review/crossed.toml states --corner fast_hot_low`` (one of the runs of ``make review-crossed``).

Stage 1 is simulated from its extracted layout in every whole-circuit bench, and the other blocks from their schematics. A figure marked model comes from the Python model, whose parameters are block runs of the same corner.

.. list-table:: Signal path at 19 GHz unless stated
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Raw gain range, highest state minus lowest
     - 21.37
     - 21.41
     - 21.50
     - dB
     - states bench
   * - Highest raw gain G(31,31)
     - 10.13
     - 12.67
     - 14.04
     - dB
     - model
   * - Highest calibrated gain, top target 4 dB below G(31,31)
     - 5.96
     - 8.52
     - 9.91
     - dB
     - states bench
   * - The same at fast_hot_low (ff, 1.14 V, 85 C, fast passives)
     - 4.13
     - 
     - 
     - dB
     - states bench, crossed-corner review
   * - Calibrated gain range, 32 states
     - 
     - 15.5
     - 
     - dB
     - by the ladder
   * - RMS gain-step error, worst of 17.7 to 21.2 GHz and of every pilot placement, nominal sample
     - 0.161
     - 0.190
     - 0.251
     - dB
     - model
   * - The same, worst of ten mismatch samples a corner
     - 0.248
     - 0.295
     - 0.371
     - dB
     - model
   * - RMS phase of the 32 selected states about their mean, worst placement
     - 5.24
     - 5.39
     - 6.70
     - deg
     - states bench
   * - Input reflection, every state, 17.7 to 21.2 GHz
     - 
     - -12.48
     - -11.75
     - dB
     - states bench
   * - The same at fast_hot_low (ff, 1.14 V, 85 C, fast passives)
     - 
     - 
     - -10.28
     - dB
     - states bench, crossed-corner review
   * - Noise figure at maximum gain
     - 3.89
     - 5.01
     - 6.51
     - dB
     - noise bench (``.noise``)
   * - Output 1-dB compression point at maximum gain
     - -9.35
     - -7.63
     - -7.63
     - dBm
     - compress bench
   * - Least stability factor mu, 0.5 to 60 GHz, 124 states
     - 1.078
     - 1.099
     - 
     - 
     - stab bench
   * - Sideband of a 10 mV, 50 MHz supply tone, -30 dBm input, maximum gain (slow corners)
     - 
     - 
     - -38.48
     - dBc
     - supply bench

.. list-table:: Supply, calibration and logic
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Analog supply power while calibrating
     - 17.18
     - 27.52
     - 28.38
     - mW
     - cal_tap bench
   * - Power of the routed calibration logic over one calibration, 250 MHz
     - 
     - 1.71
     - 
     - mW
     - flow script, typical library
   * - Supply power of the whole IP while calibrating (the two above)
     - 
     - 29.23
     - 
     - mW
     - cal_tap bench and flow script
   * - Bias start-up, end of a 100 ns supply ramp to 2% of final current
     - 163
     - 219
     - 280
     - ns
     - startup bench
   * - Output power at which the detector reaches tap 0
     - -27.90
     - -25.95
     - -23.32
     - dBm
     - detector bench
   * - Tap-0 swing dV0
     - 164.1
     - 183.5
     - 203.7
     - mV
     - detector bench
   * - Entry 0 against its tap, whole circuit with the logic
     - -0.080
     - -0.036
     - -0.021
     - dB
     - cal_tap bench
   * - Comparator and detector offset at tap 0, sigma of ten samples (tt and slow_cold)
     - 1.03
     - 1.80
     - 
     - % of dV0
     - comparator bench
   * - Model gain against the transistors at the 32 selected states
     - 0.054
     - 0.075
     - 0.105
     - dB
     - model and whole circuit in the same run
   * - Worst setup slack and hold slack of the routed logic, slow and fast libraries, 5% derate
     - 
     - 0.224, 0.079
     - 
     - ns
     - flow script

The model's noise figure at maximum gain, a Friis estimate over three sections each taken from a 50 ohm source, reads 5.22 dB at tt against 5.01 dB from ``.noise`` of the whole circuit.

Plots
-----

Each plot is drawn by ``make datasheet-plots`` (scripts/datasheet_plots.py) from the folder of the same sign-off run.

.. figure:: gain_states.png

   Gain of the 32 states that the nominal search selects at tt, over the band (model).

.. figure:: phase_states.png

   Phase of the same states against state 0 (model).

.. figure:: input_reflection.png

   Input reflection of the same states (model), and the worst of all 1024 states at each frequency (states bench, transistors).

.. figure:: step_error.png

   RMS gain-step error after calibration against frequency at the four corners, nominal sample, for the nominal pilot and for the worst placement of the top target (model).

.. figure:: stage1_layout.png

   Stage 1 as drawn (``make layout-picture``).

Limits of this release
----------------------

- The output 1-dB compression point, a stretch figure of the specification, misses -5 dBm at every corner.
- Tap 0 lies 0.9 dB below its -24 +- 3 dBm aim at the fast corner. The calibration does not depend on it, because the ladder sets the tap-0 swing.
- The routed logic drives its codes up to 2.32 ns after the clock at the kit's slow library, and the detector then has less than the 8 ns that its settling figure assumes (about 1.3% of dV0 left instead of 0.4% at tt). By calculation, a decision after one code step then errs by 0.02 dB or less.
- The supply-power row of the specification counts the analog rail, and the whole IP is given by the sum above.
