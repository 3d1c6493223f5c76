Design review
=============

The plan of omesteer was reviewed before design work by reading and hand calculation, and no circuit was simulated for it. Each case below was worked through the plan step by step. The table keeps the failing case, its severity, the fix taken into the design, and the run that covers it. Figures of the covering runs are in the design notes, each with the command that made it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - lref flows through the replica load RL, so a ladder with its first tap at R0 above the replica sets every threshold at lref (RL + Rk), a fixed error of RL/R0 (0.41 dB at tap 0 and 0.88 dB at tap 7 for R0 = 10 RL). A large R0 also makes the tap node 16 to 34 times slower than the detector.
     - Blocks gain-step rms
     - One tap is the replica output itself and the others lie RL (10^(0.05 n) - 1) along the string, so every threshold is lref RL 10^(0.05 n) above the quiet level. The string spans 0.12 to 1.24 RL.
     - ``make review-ladder``: tap ratios and tap-switch settling at every corner
   * - R2
     - With 10.5 dB in each stage, code 1 reaches 0 near target 14 at the lowest placement, and code 2 alone trims the deep targets in steps of 0.35 to 0.55 dB (0.21 dB rms of quantization).
     - Blocks gain-step rms
     - A coarse stage 1 of 15.5 dB (6 Wmain of CG width) and a fine stage 2 of 6.5 dB (2.1 Wmain), so stored steps are at most 0.25 dB. Offset and quantization are budgeted as a linear sum.
     - ``make review-steps``: step table of each stage from the states bench
   * - R3
     - The offset sawtooth is 3.3 x for negative offsets, and the worst of ten samples lies at 2.56 sigma. Kickback recovers through RL on the detector and through about 2.5 RL on the tap, a fixed 3.7% offset. An nMOS StrongARM limits dV0 near 0.15 V at slow_cold.
     - Eats gain-step margin
     - Offset at most 2% sigma of dV0. Equal source resistance and filter capacitance on both comparator inputs. A pMOS detector pair with loads to ground, so that the comparator range covers every tap with dV0 of 0.15 V or more.
     - ``make review-comparator``: offset over ten mismatch samples and the kickback left at the decision
   * - R4
     - Six raises from -48 dBm let the last window reach -12 dBm at the input, where compression grows window by window (0.04 to 0.63 dB) and the table ends 0.32 dB rms off.
     - Blocks gain-step rms at slow
     - Pilot starts at -56 dBm with at most six raises in the level set, so the last window is at most -20 dBm. Tap 0 is reached at -24 +- 3 dBm at the output.
     - ``make review-compress``: compression at -20 dBm input at every corner
   * - R5
     - A 1 um detector channel has about 4.8 rad of non-quasi-static delay at 19 GHz and barely rectifies. Matching needs about 25 um2 per device, which costs more than the planned 2.6 mA with a shorter channel.
     - Blocks calibration at slow
     - L near 0.5 um with the non-quasi-static model (rfmode = 1), about 25 um2 per device, and a detector budget of 4.5 mA with the other blocks rebalanced to 22.5 mA.
     - ``make review-detector``: rectified output against pilot level at every corner
   * - R6
     - The load-side CG devices see the tank and the dump-side devices see the supply, so the cascode-node admittance and the stage phase move with the code (5 to 9 degrees).
     - Eats phase margin
     - A budget of 4 degrees rms for it, and a dummy tank on the dump node or longer CG devices if the states bench exceeds it.
     - ``make review-phase``: phase of each stage at codes 0 and 31
   * - R7
     - The highest state in use is up to 4 dB below G(31,31), so a slow-corner G(31,31) of 8 dB leaves nothing against the 4 dB row.
     - Eats maximum-gain margin
     - The maximum-gain figure is taken at the lowest placement of the top target, and G(31,31) is aimed at 12 dB or more at the slow corners.
     - states bench at slow and slow_cold (``gain_max_db``)
   * - R8
     - Comparisons started three clocks after reset, before the bias settles (up to 1 us), and a 4% current error at entry 0 shifts the table by about 0.35 dB.
     - Corrupts the table at power-up
     - cal_ctrl waits 256 clocks before it asserts pilot_en, and the cal_tap bench takes the detector's quiet level in that wait.
     - Icarus testbench of cal_ctrl (wait length), cal_tap bench (quiet level)
   * - R9
     - A missing pilot_ack leaves cal_ctrl waiting with neither cal_done nor cal_fail.
     - Minor
     - Every handshake phase times out after 256 clocks into cal_fail.
     - Icarus testbench case with no acknowledge
   * - R10
     - About 190 CPU minutes of simulation before faults, and a fault on the gain-step row reruns 40 model runs.
     - Eats the CI aim
     - CPU minutes are budgeted per bench, cal_tap starts from the operating point, and faults are aimed at short rows.
     - CPU time of each bench, in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - Tap thresholds rose with the tap index, lref RL 10^(0.05 k), while the search needs them to fall: with the same pilot, target 1 on tap 1 asks for 0.5 dB more output than target 0 instead of 0.5 dB less. Only targets 0, 8, 16 and 24 came out right. A one-tap calibration passes at every corner and hides it.
     - Blocks gain-step rms
     - The string order is reversed: tap k has threshold lref RL 10^(0.05 (7 - k)), so tap 0 is the highest and tap 7 is the replica output. lref is scaled so that the tap-0 swing dV0 keeps its value.
     - ``make review-ladder`` (tap ratios in the new order); the model's full search at every corner (gain_step_rms)
   * - S2
     - The pilot handshake left open whether pilot_up is a pulse or a level and when pilot_ack falls. A source that holds pilot_ack for 10 clocks after pilot_up falls lets cal_ctrl count its next request as answered, so six counted raises give only 8 to 12 dB and a good part fails.
     - Fails good parts
     - A four-phase handshake: pilot_up holds until the synchronised pilot_ack is high, the next request waits until pilot_ack is low, and the source raises pilot_ack only once the new level has settled.
     - Icarus testbench case with an acknowledge held 10 clocks
   * - S3
     - cal_ctrl runs in d_cosim during cal_tap, so the supply figure leaves out its roughly 370 flip-flops at 250 MHz (about 2 mW). The current table had no line for it either.
     - Can hide a supply-power miss
     - The logic gets a line in the current budget, and its routed power at 250 MHz over one calibration joins the supply figure. A goal of the sign-off configuration, supply_whole_mw, holds cal_tap's analog supply figure at typical plus the flow's routed power at 32 mW or less.
     - flow bench (``power_mw``) and the goal supply_whole_mw

Review of the first landing
---------------------------

The first whole circuit was read as netlists and run again: the clean-clone sign-off, a static whole-circuit transient at several integration settings, and a recompute of the selected states over the band from the sign-off run's states data. Each case below was measured unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - C1
     - The sign-off run was taken at 87 CPU minutes on one machine (cal_tap 16 to 19 a corner) while the project's own table gave 68 for cal_tap alone. The extracted stage 1, the mismatch rows and the model will add to it, and a slower or 2-core machine must still finish inside CI's two hours.
     - Threatens CI
     - Each bench's CPU time was measured again with one ngspice thread, first on an Intel Xeon at 2.0 GHz. The calibration bench drives its code and tap pins through 2 kohm instead of kit buffers and uses KLU, which cut its CPU time by a third. A profile of the run showed that the detector pair's non-quasi-static model sets the time steps under the pilot, and that points per nanosecond grow with the pilot level (design notes). cal_ctrl now starts each comparison when pilot_ack rises, which shortened the pilot time of the tap-0 search from 0.592 to 0.516 us at tt. The detector bench was rebuilt around the measurement (122 plus 44 ns of pilot, the comparator replaced by its input capacitance) and takes 6 to 9 CPU minutes a corner instead of about 20, the comparator bench about 1 a sample, and the compression bench about 5 a corner at an accurate setting. The compression bench runs only the levels its post reads, the supply bench integrates trapezoidally at 1 ps steps, and a failed calibration ends the run. The extracted stage 1 enters with its parallel fingers merged, at the schematic's cost. On the present circuit, where slow calibrates too and the search at tt covers 0.58 us of pilot, cal_tap took 66 CPU minutes at slow (3954 s) and about 70 at tt on the Xeon at the integration that C2 asks for, and the sum over one ``signoff run`` was 328 CPU minutes there. Measured one bench at a time on an idle AMD EPYC machine, cal_tap takes 33 CPU minutes a corner and the sum is 178 (README), but cal_tap still misses its 20 minutes a corner and the item stays open.
     - CPU time of every bench at one corner in the README, and their sum over one ``signoff run``
   * - C2
     - Looser integration (trtol of 7) ran cal_tap's static case 2.2 times faster but read the detector 9% of its swing low.
     - Would hide calibration error
     - trtol stays at its default, and cal_tap, the detector bench and the compression bench now read within 2% of dV0, or 0.02 dB, of a tight reference: cal_tap integrates at reltol 5e-4 (-1.44% at tt, -1.22% at slow_cold against 1 ps steps), the detector bench trapezoidally at 1 ps steps (-0.61% and -0.50% against 0.5 ps), and the compression bench trapezoidally at 1 ps steps (within 0.02 dB of 0.5 ps). Gear damps the 19 GHz signal even at trtol 1 and small steps. The supply bench keeps gear, because its sideband-to-carrier ratio moved by 0.075 dB at trtol 1. The 1% of this case is met by the detector and compression benches, not by cal_tap (design notes, C2 table).
     - ``make review-integration``
   * - C3
     - The states that an ideal comparator picks at 19 GHz were 0.28 dB (tt) to 0.36 dB (slow_cold) rms off the ladder at the band edges, against 0.22 dB for spread and quantization. Stage 2 had no admittance trim and its phase moved 9.7 degrees over its code.
     - Blocks gain-step rms
     - A row of the project's own, band_step_rms, at most 0.22 dB at every corner. Stage 2 became a finer stage of about 3.3 dB with trims on bits 3 and 4, every bit of stage 1 got a trim, and a 317 ohm rppd damps Ld2. With the drawn stage 1, Ld1 is 0.41 nH and the stage-1 bit-3 and bit-4 trims are smaller. Every whole-circuit bench simulates the extracted stage 1, and the states bench reads 0.133 to 0.175 dB at the four corners (``signoff sim signoff/omesteer.toml states`` at each corner).
     - states bench (``band_step_rms_db``) at every corner
   * - C4
     - Comparator offset 4.5 mV sigma and detector pair 5.3 mV, about 4% of dV0 against 2%. The kickback left at the decision was -5.7 to -10.2 mV on tap 0 alone, because tap 0 was the lref node with the source's capacitance.
     - Blocks gain-step rms
     - Rows of the project's own hold the offset referred to the detector at tap 0 and tap 7 (sigma at most 2% and mean within 1% of dV0, ten samples at tt and slow_cold). lref enters the ladder through a common-gate pMOS and tap 0 has its own switch, so every tap sees the same network. The detector and replica gates take separate filtered bias from vbdet, lifted 24 mV by a divider that halves the quiet current and with it the pair imbalance, and the StrongARM latch has twice its area on a 5 um tail. The comparator bench reads a sigma of 2.73% (tap 0) and 3.42% (tap 7) of dV0 at tt and 1.66% and 2.20% at slow_cold, with every mean within 0.7%. The sigma rows at tt and tap 7 at slow_cold stay open after the attempts in the design notes.
     - comparator bench with ten mismatch samples at tt and slow_cold
   * - C5
     - The tap-0 level at slow (-20.65 dBm) lay above the detector law's knee, settling missed 1% of dV0 in the slot at three corners with a slow tail, and the replica output moved by up to 5 mV with the detector's history.
     - Eats gain-step margin
     - Rows of the project's own hold the tap spacing referred to output power (0.5 dB within 0.05 dB), the settling in the slot (1% of dV0) and the tap shift after the strongest pilot (0.5% of dV0) at every corner. The shared pair bias is gone, and the slow tail came from the pair gate's bias resistor (21 kohm and 320 fF), now 7 kohm. At slow the detector driver sat at the edge of triode, so it now runs at half density with a larger input MIM. The detector bench reads a spacing error of 0.024 to 0.046 dB and a tap shift of 0.09 to 0.31% at the four corners, both met, and tap 0 at -26.26 (tt), -23.63 (slow), -25.15 (slow_cold) and -28.22 dBm (fast), so the level set reaches it at every corner, with fast 1.2 dB below the window (``signoff sim signoff/omesteer.toml detector`` at each corner). The settling row met before only because its fixed -24 dBm step lay below tap 0. It now reads 1.33 to 1.95% of dV0 and stays open after three attempts (design notes).
     - detector bench at every corner
   * - C6
     - supply_sideband read -34.3 dBc at slow_cold against -35.
     - Binding row unmet
     - The path was traced block by block (design notes). The stage-2 gate followed the supply through the interstage MIM and its 10 kohm bias resistor. The rail pMOS of vcas was made smaller so that vp follows vdd, vb1 and vb2 got MIMs, the follower sink mirror is filtered at its pMOS gate, and the stage-2 gate resistor is 3.1 kohm. The sign-off run, with the extracted stage 1, reads -41.44 dBc at slow and -38.49 dBc at slow_cold, at least 3 dB inside the row.
     - supply bench at slow and slow_cold
   * - C7
     - mu_min of 1.078 at fast came from four states only, before extraction.
     - Stability margin unknown
     - The stab bench walks 124 states (every code 1 at code 2 of 0 and 31, every code 2 at code 1 of 0 and 31) and reads a least mu of 1.078 to 1.138, each at 0.5 GHz, where every state gives the same figure, and 1.44 or more above 2 GHz. With the extracted stage 1 in place of its schematic it read the same least mu at the four corners (design notes).
     - stab bench at every corner
   * - C8
     - vbdet was built and biased in bias_cgm but drove nothing.
     - Minor
     - vbdet now biases the detector and replica gates, each through its own filter, from a wide pMOS diode at 42 uA.
     - netlist reading
   * - C9
     - A trial of the kit's stock OpenROAD flow on cal_ctrl at 250 MHz reported 8.8 mW at the flow's default activity, most of it in 375 flip-flops clocked on every cycle (about 58 fJ a flip-flop a clock) and the clock tree, while the table is written once an entry. With the analog rail the IP would draw 35.4 mW against 32.
     - Breaks supply power once the logic is counted
     - Each of the 32 table entries has its own clock gate (the kit's sg13g2_lgcp_1), the timer is clocked only while it counts, the search registers only at a slot's end and in the states that act every clock, and the state register keeps a binary code. The routed power is taken over one whole calibration, from a VCD of an Icarus run mapped onto the routed netlist's pins, and falls from 8.35 to 1.71 mW in the same script.
     - flow bench (``power_mw``) and the goal supply_whole_mw

Review of the third landing
---------------------------

The third landing (extracted stage 1, detector driver at half density, a four-clock comparison slot) was read again against its clean-clone sign-off run, the calibration bench's counters, the benches' stimuli and the states data of that run. Each case below was measured unless it says otherwise. D2 and D3 are left for a later change, the redraw of stage 1, and D4 is closed in part by the logic flow.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - D1
     - The band-step and phase rows swept the top placement in 0.5 dB steps. A placement 0.5 dB lower is the same lattice of targets moved by one index, so the nine placements tested one lattice, while the level set leaves the placement anywhere in 4 dB. Swept in 0.01 dB steps, band_step_rms read 0.204 (tt), 0.181 (slow), 0.175 (slow_cold) and 0.208 dB (fast) against the printed 0.168, 0.133, 0.175 and 0.168, and phase_rms rose by 0.05 to 0.17 degrees.
     - Rows read better than the chip
     - The states post sweeps 401 placements from 0 to 4 dB in 0.01 dB steps for band_step_rms and phase_rms, and gain_max stays the figure of the 4 dB placement. A test's made-up table has its worst placement between two 0.5 dB points.
     - states bench at every corner, tests/test_states_post.py
   * - D2
     - The drawn array's 19 fF from the cascode node to the output adds a quadrature current, and the phase rms of the selected states grew from about 1 to 5 to 7 degrees.
     - Eats phase margin
     - Left for a later change.
     - none yet
   * - D3
     - The lines from the CG bypass MIMs to their gates (0.15 to 0.25 nH by estimate) are not in any run, because the extraction gives no inductance.
     - Unmodelled, small by calculation
     - Left for a later change.
     - none yet
   * - D4
     - supply_power counts the analog rail alone, and the logic's clock-synchronous current never reaches the comparator.
     - Binding row passes on part of the circuit
     - The goal supply_whole_mw adds the routed logic's power over one calibration to cal_tap's analog figure and holds the sum at 32 mW. The comparator on a shared rail with the logic's current is left for a later change.
     - the goal supply_whole_mw; the shared-rail comparator bench is not built yet
   * - D5
     - cal_ctrl read above at the slot's end on the same rising edge on which the comparator starts its next evaluation, so a late decision could reach the state register inside the clock tree's insertion delay.
     - Corrupts table entries
     - cal_ctrl captures above in one flip-flop on the falling edge of the first clock of each slot, while the StrongARM is in reset and its latch holds the decision, and uses only that copy. The constraint of the above input in the flow comes with the flow.
     - Icarus testbench (``make test``): decisions resolve 1.5 to 1.9 ns after the edge, one case inside a 0.5 ns insertion delay, and mutations that read above directly or capture it on the rising edge fail
   * - D6
     - The comparator bench ramped det by 1.63 mV a clock, so every offset was quantised to about 0.8 mV, and the row averaged the rising and falling trips, while every stored entry is a falling decision after a run of above decisions.
     - Offset rows read coarse and from the wrong direction
     - A voltage source in series with det steps the comparator input once a clock in the reset half, so the detector network stays settled and only the kick lands on it. The trip is searched in 0.25 mV steps (0.14% of dV0): the row figure is the falling trip after eight above decisions, and the rising trip and the hysteresis are printed beside it. The bench's lag had hidden a hysteresis of about -4.5 mV, which the preamplifier brought down to one step. Each side of the StrongARM pair and of the preamplifier pair is four devices, because the kit draws channel length once a device, and the preamplifier's 6 kohm loads give it a gain of about 6 (design notes). The sigma rows read 1.80% (tap 0) and 1.84% (tap 7) of dV0 at tt and 1.03% and 1.01% at slow_cold, and every mean lies within 0.14%.
     - comparator bench with ten samples at tt and slow_cold
   * - D7
     - The detector rows were read with 47 fF in place of the comparator on det and tap.
     - Detector rows read on a load the chip does not have
     - The detector bench carries the clocked comparator and reads det - tap 20 ps before each rising edge, with a shorter stimulus (97 ns and 38 ns of pilot against 122 and 44). Its first run showed that the StrongARM's kick moved det by 80 mV at the read, so a preamplifier now stands between the detector filters and the StrongARM (design notes).
     - detector bench at every corner
   * - D8
     - cal_tap cost 66 to 70 CPU minutes a corner, about 70% of it in the code walk under the final pilot, and the slot was four clocks because the detector settled slowly.
     - CI far past its aim, the main job takes an hour
     - The detector settles within 0.49% of dV0 in 8 ns at every corner (2 pF on each gate-bias node, 5 kohm gate resistors, 40 fF comparator filters behind the preamplifier). cal_ctrl compares every two clocks: codes and tap change at a slot's first edge, the decision taken at that edge judges the state of the slot before, and each walk steps on before the decision arrives. Entry 0's stage-1 walk strides four codes down and single steps back up. cal_tap now takes 1066 (tt), 1051 (slow), 1061 (slow_cold) and 937 CPU s (fast) with four runs at once, and one whole ``signoff run`` adds up to 129 CPU minutes (README).
     - cal_tap CPU time in the README

Findings of the model and the logic flow
----------------------------------------

These cases came up while the model and the OpenROAD flow of cal_ctrl were built. They were not found by a separate review. Each was measured.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - E1
     - The routed cal_ctrl drives its code and tap outputs 2.32 ns after the clock edge at its root at the kit's slow library (the flow's timing report), while the detector bench lets each pilot step land 0.1 ns after the comparator's edge. A scratch copy of the detector bench with every step 2.3 ns after the edge read a settling error of 1.28% (tt) and 1.15% of dV0 (slow) against the row's 1% (``signoff sim signoff/omesteer.toml detector --corner tt,slow`` on the copy). By calculation from those figures, a decision on the state after one stage-1 step of at most 1.3 dB then errs by about 0.02 dB, and one after a fine step by less than 0.003 dB.
     - Eats settling margin
     - Open. Either the comparator takes its clock from the logic's clock tree, so that only the registers' clock-to-output and the output path stand between its edge and the codes, or the detector settles within 1% in 5.7 ns. The detector bench must then step at the arrival that the flow reports.
     - detector bench with the arrival that the flow reports, not built yet (listed in signoff/pending)
   * - E2
     - A mismatch sample draws its devices in the order in which the deck holds them, so the model's block runs and a whole-circuit deck of the same seed are two different chips. At three samples at tt the model's selected states lay 0.18 to 0.45 dB from the whole circuit of the same seed, against 0.07 dB at the nominal sample.
     - Would read model agreement on two chips
     - The model's ladder, detector and comparator decks hold their devices in one order and share one draw, checked at tap 0 and tap 7. The comparison with the transistors runs at the nominal sample of each corner, as the row model_agreement asks.
     - model bench at every corner (agree_db)
