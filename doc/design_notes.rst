Design notes
============

These notes keep each design failure met while building omesteer, with its cause and fix, and the figures of the design-review runs with the command that made each. Every figure here comes from the schematic unless it says extracted.

Design failures
---------------

bias_cgm did not start at slow_cold
   The first start-up circuit had the gate of its weak pull-up pMOS on vdd, so the pull-up never conducted and the beta multiplier stayed in its zero-current state (19 nA after a 100 ns ramp at slow_cold). The gate now sits on vss, and the core starts within 60 ns of the end of the ramp at all four corners.

Supply-tone record one sample too long
   ngspice writes both ends of the transient window, so a 40 ns record held 760.04 carrier periods and the sideband script refused it. The script now keeps the longest tail that holds whole periods of the 50 MHz tone, and its tests cover a record with the end point included.

Input match at -3.5 dB
   With Lg of 1 nH the input of stage 1 was 37 + j48 ohm. Lg is now 0.55 nH and Ls1 0.16 nH, which gives S11 of -10.7 dB or better over the band and every state.

Stage range and phase moved with the code
   The drain conductance of the on load-side devices loads the output tank and feeds back into the cascode node, which squeezed stage 1 to 12 dB of range. With both tanks tuned to 19 GHz the stage phase moved by 17 and 31 degrees over the code. Ld1 is now tuned low (0.47 nH) and Ld2 high (0.34 nH), which brought stage 1 back to a few degrees.

A dummy tank on the dump node made the phase worse
   A tank on the stage-1 dump node, like the load, moved the stage phase by 8.9 degrees against 3.5 without it, so both dump nodes go straight to vdd.

Steps changed with frequency
   The picked ladder was 0.73 dB rms off at the worst frequency of the band. Switched MIM and nMOS branches at the stage-1 output now stand in for the drain admittance of the bit-3 and bit-4 pairs while those pairs dump, so the tank keeps its tuning and Q over the code. Bits 0 to 2 would need MIMs below the 2 um minimum and have none. The entries picked at 19 GHz now give a ladder error of 0.25 dB rms at tt and 0.42 dB at slow_cold at the worst frequency of the band, against 0.20 dB in the budget. These two figures come from a one-off calculation on the data of ``signoff sim signoff/omesteer.toml states --corner tt,slow_cold``, with a script that is not part of the project, so they are an estimate until the model computes the row. The frequency spread of the steps stays an open risk for the gain-step row.

Output port active at 21 GHz
   The follower sees the inductive stage-2 tank at its gate, so the real part of its output impedance fell toward zero and mu was 0.987 at 21.3 GHz at the fast corner. A 9.3 ohm rppd in series with the output MIM keeps mu above 1 for about 1 dB of gain.

Slow code drivers
   Inverters of 2 um and 1 um took 7 to 10 ns to charge the bit-4 gate MIMs at slow_cold, longer than the three settling clocks of a comparison. The drivers now scale with their MIMs and settle to 1% in 3 to 4 ns.

Detector pair too dense
   At l = 0.5 um and 15 uA/um the pair's threshold offset moved the rectified current by about 6% per millivolt. The pair now runs near threshold, biased from a local diode fed from vbdrv, where the law is square. vbdet is therefore unused by power_det.

Long-channel detector pair loaded its tank
   At 19 GHz, pMOS gates of l = 0.25 um to 0.5 um at low density showed 200 to 300 ohm of non-quasi-static loss, and the driver gain fell to about 2. The pair now uses l = 0.13 um and 20 um per side, which gives about 18 dB from rf_out to its gate.

Replica output resistance moved the taps
   The replica's output resistance makes the load that lref sees 5 to 11% lower than RL, which put tap 0 at +0.12 dB at tt. The string is scaled to that effective load of 4.36 kohm.

First detector sensitivity too low
   lref of 40 uA with RL of 2 kohm put tap 0 at -19.9 dBm at the output. lref is now 18 uA with RL of 4.9 kohm.

Comparator bench ramp too short
   A ramp of 1.5 uA on lref missed the trip point in one mismatch sample, so no offset was found for it. The ramp is now 4 uA.

First pilot comparison not settled
   The pilot source turns the pilot on one clock after pilot_en, so the first comparison of the level set had only two clocks of settling. cal_ctrl now waits eight clocks after asserting pilot_en.

One Icarus engine in each ngspice run
   A second d_cosim instance stops with "This VVP simulation has already run and can not be reused". cal_ctrl and the bench's pilot source therefore share one Icarus image, each with its own port pair, joined through bridges in the deck.

Bridges clocked Icarus twice on one edge
   An adc_bridge reads a level between in_low and in_high as unknown, which can give two edges on one clock transition. Every bridge now has a single threshold at vdd/2.

cal_tap ran past its time-out
   With gear integration at reltol 1e-4 and 2 ps steps, the whole-circuit calibration had not finished after 40 minutes. While the pilot is on, every iteration of about 3 ms covers some 3 ps of the 19 GHz pilot, and XSPICE devices force trtol to 1. The deck now uses trapezoidal integration at reltol 1e-3, which took a third of the time on the same stretch.

The cascode rail sagged at every code change
   The first whole-circuit calibration stored entry 0 at -2.88 dB against its tap at tt and -1.61 dB at fast (``make calibrate`` and ``signoff sim signoff/omesteer.toml cal_tap --corner slow,slow_cold,fast``). A scratch transient of the code walk at fast showed the cause. Each code change moves the charge of the CG gate-bypass MIMs (up to 0.7 pC for bit 4) through the drivers onto vcas, which had about 9 kohm of source impedance and 2.8 pF. vcas fell by 50 to 120 mV and took more than 50 ns to recover, so the cascode node and the gain sagged during every comparison that followed. vcas now comes from two stacked diodes at 1 mA, about 70 ohm, with 21.6 pF of MIM, so a bit-4 change sags the rail by about 35 mV and it recovers with a time constant near 1.5 ns. With this rail the clean-clone sign-off run stored entry 0 at -0.10 dB (tt), -0.13 dB (slow), -0.04 dB (slow_cold) and -0.21 dB (fast) against its tap, inside the window of -0.6 to +0.1 dB. At tt alone, ``signoff sim signoff/omesteer.toml cal_tap --corner tt`` took 68 CPU minutes, against 45 before the fix; the level set and the search covered 0.54 us of pilot. Why the run grew longer was not analysed.

Steps still moved over the band
   With the first trims, the states that an ideal comparator picks at 19 GHz were 0.27 dB (tt) to 0.36 dB (slow_cold) rms off the ladder at the band edges (states bench, ``band_step_rms_db``). Stage 2 switched 68 um of CG width at its tank with no trim, so its tank detuned with the code and its code-0 gain moved by 3 dB between 19 and 21.2 GHz. Stage 2 now has a main device of 108 um and pairs of 1.46 um per unit, which gives about 3.3 dB of range in steps of 0.06 to 0.13 dB. Bits 3 and 4 of stage 2 and every bit of stage 1 have trims, each a MIM behind a narrow switch, so that the branch is mostly the conductance that the on device adds at the load. A 317 ohm rppd across Ld2 lowers the tank Q, and Ld1 is tuned lower (0.55 nH). ``signoff sim signoff/omesteer.toml states --corner tt,slow,slow_cold,fast`` now reads 0.125 (tt), 0.140 (slow), 0.146 (slow_cold) and 0.131 dB (fast) against the row's 0.22 dB. The cost is about 5 dB of gain: G(31,31) at 19 GHz fell from 18.8 to 13.6 dB at tt and is 11.3 dB at slow.

A cascode between the steering array and the tank did not help
   A CG device with its gate on vdd between the array and Ld2 took the steering drains off the tank, but its own gm follows the code (it carries 48 to 100% of the current), so the pole at its source moved with the code and code 0 still moved by 0.3 to 0.9 dB over the band, at 3 to 7 dB less gain than the trims. On stage 1 it carried only a ninth of the current at code 0 and its pole fell near the band. Both were dropped.

The stage-2 bit-3 trim made bit 3 heavier
   The trim's loss while its pair dumps made bit 3 about 30% heavier at 19 GHz. The steps were 0.31 dB at codes 7 to 8 and 23 to 24 and -0.12 dB at 15 to 16, so the search stored entries 0.27 dB below their targets. The bit-3 pair is now 6.2 units instead of 8, which made the steps regular.

Wide trim switches over-trimmed stage 1
   With switches of 0.5 to 1.3 um on the bit-0 to bit-2 trims, the 6 fF MIM was far more than the on device's drain capacitance, and the worst band figure rose to 0.21 to 0.29 dB. Switches 0.15 um wide and 0.14 to 0.56 um long, whose on resistance dominates the branch, fixed it.

The supply tone reached the stage-2 gate
   supply_sideband read -34.3 dBc at slow_cold. An AC run from vdd (1 V behind 0.1 ohm, scratch deck) at slow_cold showed where the 50 MHz tone goes. It reaches drain1 through Ld1 almost whole (0.99 V/V) and passes the 600 fF stage-2 input MIM, which with the 10 kohm gate resistor is a 26.5 MHz high-pass, so the stage-2 gate follows the supply at 0.85 V/V. With the gain's sensitivity to each node (25.6 dB/V at the stage-2 gate, 12.5 dB/V on vcas, 5.3 dB/V on vbsf, from scratch transients at -30 dBm), the stage-2 gate alone gives -37.5 dBc, the tank and follower supplies -49.8 dBc, vcas -52.7 dBc and vbsf -55.7 dBc, which add up to the measured figure. The vcas rail, named first as the suspect, comes fourth: its pMOS feed is in triode at slow_cold, and a passive feed with 80 mV of headroom cannot reject the supply. In bias_cgm the rail's pMOS is now 230/0.5 um instead of 400/1 um, so its gate no longer loads vp and vp follows vdd, vb1 and vb2 get MIMs of 2.6 pF and 5.4 pF, and the follower sink mirror takes its gate from vp through 3.9 kohm and 2.6 pF. That gave -35.70 dBc at slow_cold and -41.46 dBc at slow (``signoff sim signoff/omesteer.toml supply --corner slow,slow_cold``, before the stage-2 changes of the band row).

The band-row changes cost the supply tone its margin
   With the stage-2 changes of the band row and the bias changes above together, supply_sideband read -34.73 dBc at slow_cold and -40.34 dBc at slow (``signoff sim signoff/omesteer.toml supply --corner slow,slow_cold``). The stage-2 gate resistor is now 3.1 kohm instead of 10 kohm, which with the 600 fF input MIM moves the high-pass to 86 MHz, so the 50 MHz tone on drain1 reaches the gate at half strength. The same run then read -37.91 dBc at slow_cold and -40.75 dBc at slow. The noise figure at tt stayed at 4.20 dB, and the states bench at tt and slow_cold kept its figures within 0.01 dB (band row 0.131 and 0.148 dB).

A large vp capacitor slowed start-up
   10.8 pF from vp to vdd took the sideband to -35.4 dBc, but the beta multiplier then took 318 to 592 ns to start. The smaller rail pMOS fixed the vp ripple instead, and vp keeps its 150 fF.

A MIM on vbsf made the output port active
   A MIM straight on vbsf grounds the follower sink gate at RF, which changes the follower's output impedance, and mu fell to 0.945 at fast in state (31,0) at 21.3 GHz. Behind 5.2 kohm it restored mu but cost 0.16 dB of G(31,31). The filter now sits on the sink mirror's pMOS gate, which leaves vbsf, the gain and mu as they were. It slows start-up to 270 ns at the slow corners, because its capacitor pushes vp up during the ramp against the start-up circuit.

Tap 0 carried the kickback alone
   Tap 0 was the lref node itself, with the bench source's 0.1 pF on a comparator input, so the kickback left at the decision differed between tap 0 and the other taps. lref now enters the string through a common-gate pMOS (1/0.5 um, gate on vss) into a new bottom node, and tap 0 switches from that node with its own switch like the others. The lref pin sits near 1 V, where the bench's 10 Mohm takes about 0.5% of lref, the same for every tap. The difference between tap 0 and tap 7 at the decision fell from 2.5% to 0.8% of dV0, and 200 fF filters on both comparator inputs centred both taps on the nominal sample (+0.28% and +0.83% of dV0 at tt). The string, its pads and R2 in power_det are scaled to the new replica load of 4.48 kohm.

Smaller comparator filters made the kickback worse
   With 50 fF filters on the comparator inputs, the kick during evaluation grew beyond 16 mV and the comparator bench found no trip in its ramp. The filters were 200 fF until the preamplifier took the kick off det and tap (below), and they are now 40 fF.

A strong pilot moved the replica
   Under a strong pilot the detector pair gates draw DC (gdet moved by 6.7 mV), and through the bias node that the pair shared with its replica, the replica gate moved too, so rep fell by 4.3 mV and came back slowly. The shared bias generator is gone. Each gate now has its own 5.2 kohm and 150 fF from vbdet, which a 100 um pMOS diode at 42 uA keeps stiff, and rep moves by 0.5 mV. The driver bias is filtered by 5.2 kohm and 600 fF.

The tap dips after the strongest pilot
   For about 4 ns after the step from the strongest pilot, the tap node dips by about 1.1% of dV0, because the fall of det couples through the comparator's input devices. The detector bench holds the tap shift from one 12 ns slot after that step and printed the dip apart as ``tap_dip_pct``. The detector bench then held the comparator's input capacitance in place of the comparator (below), so it no longer saw the dip and no longer prints it. It now carries the comparator again, behind its preamplifier, and reads the tap 20 ps before each rising edge.

A short pilot ramp read a false tap spacing
   Starting the tap-spacing ramp 1.2 dB below tap 7 left a start transient that read the spacing of taps 6 and 7 as 0.437 dB. The ramp now starts 3.5 dB below tap 7.

The detector sensitivity does not follow the pair current
   The pair rectifies in a class-B-like way. At -24 dBm the output change was 158.6 mV with 37 uA of quiet current and 159.2 mV with 29 uA, while the quiet imbalance scales with the current. The pair's quiet current is now about 10 uA (below), and the driver is 40 um (4 mA) to bring tap 0 near -24 dBm at tt.

Every operating point needed gmin stepping
   Once lref entered the ladder through a common-gate pMOS, the states and stab benches, which fed lref from an ideal current source alone, needed dynamic gmin stepping at every state, and the states bench took about 9 CPU minutes a corner instead of 2.7. Swapping the blocks back one at a time in a scratch deck pointed at the ladder. Those benches now give their lref source the 10 Mohm that the other benches already had, and the operating point converges directly.

Decks without XSPICE devices integrated at trtol 7
   ngspice lowers trtol from 7 to 1 only in a deck that holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), so cal_tap ran at 1 and every other transient deck at 7. ``make review-integration`` compares the detector output under a -40 dBm pilot at maximum gain, averaged over 16 to 20 ns of pilot, against trapezoidal integration at reltol 1e-4 with 1 ps steps. On the first landed circuit, gear at reltol 1e-4 and trtol 7, the sign-off default of the decks without bridges, read 7.8% (tt) and 7.3% (slow_cold) of dV0 low. The figures of every setting on the present circuit are under the design-review runs below (C2).

Kit buffers slowed the calibration bench
   The bench drove each code and tap pin of cal_tap through a kit buffer. Every buffer is evaluated at every time step of the 19 GHz pilot, and on a 10 ns scratch run with 18 static buffers they added a third to the CPU time. The bridges now drive the pins through 2 kohm, about the output resistance of the kit's smallest buffer, and the deck uses KLU, which gave the same detector output to 3 uV in about a tenth less time.

The calibration bench costs three times its plan
   The plan gave cal_tap 15 CPU minutes a corner, and it takes about 50. A run of cal_tap at tt that stopped every 100 ns and printed ngspice's counters (a scratch copy of the deck, one thread, other runs sharing the machine) accepted 31.6 thousand time points in the first microsecond, the wait, and 294 thousand in the 0.6 us of pilot that followed. Points per nanosecond grew with the pilot level, from 125 at the first level-set slots to about 700 once the pilot stood at its final level, where the code walk takes place. Two static runs of 10 ns at maximum gain (scratch decks) traced most of that to the detector pair's non-quasi-static model: with rfmode 1 the run needed 5299 points and 21.6 thousand iterations, with rfmode 0 on the pair (for the profile only) 3132 points and 12.0 thousand. The pair keeps rfmode 1, because its channel delay is about 1 rad at 19 GHz at its low overdrive. Three attempts to cut the cost are recorded. Driving the code and tap pins through resistors and solving with KLU took the bench from 63.7 to 41.8 CPU minutes (previous entry). One multi-finger device per side of the pair instead of eight single devices made the static run slower (6050 points), and a quasi-static replica saved nothing, because the pair under the pilot sets the steps. cal_ctrl now starts the comparison slot when pilot_ack rises and awaits its release only before the next raise, which shortened the pilot time of the tap-0 search from 0.592 to 0.516 us at tt. The bench then integrates at reltol 5e-4 to meet the accuracy aim (C2 below), which costs about a third more points, so cal_tap took 60 CPU minutes at tt (``signoff sim signoff/omesteer.toml cal_tap --corner tt`` under /usr/bin/time, other runs sharing the machine). The CPU budget of the whole sign-off stays open.

Gear integration lost the rectified output
   With gear at reltol 1e-4 and a 2 ps cap, the detector bench shrank its own steps to about 0.45 ps and still read the detector 7% of dV0 low. Trapezoidal integration at reltol 1e-4 with a fixed 1 ps cap needs no step cuts, so it is both accurate and the cheaper setting. ``signoff sim signoff/omesteer.toml integration_detector`` compares the detector bench's circuit at -24 dBm with 0.5 ps steps over 10 to 12 ns of pilot: the bench's setting reads -0.61% (tt) and -0.50% (slow_cold) of dV0, and the old gear setting -5.76% and -4.31%. Read accurately, the old detector's tap spacing was 0.059 dB at tt and 0.058 dB at slow, so the tap-spacing row failed at those corners as well.

The comparator took 40% of the detector bench
   Its 25 devices were evaluated at every step of the pilot while they held one decision. The bench now loads each detector and tap node with the comparator's input capacitance in reset, 47 fF (46.6 fF at tt and 46.1 fF at slow_cold by AC analysis). The tap shift fell from 0.40% to 0.10% of dV0 at tt, so most of the old figure was the held comparator's coupling, which the comparator bench measures with the kickback. The bench has since gone back to the clocked comparator, now behind its preamplifier, at 228 CPU s a corner (below).

Slow tail from the pair-gate bias
   After a pilot step the average voltage of the pair gate jumps, because the gate rectifies too, and then relaxes through its 21 kohm bias resistor and about 320 fF. At tt, det read 187, 202, 205 and 207 mV 10, 20, 30 and 60 ns after a step to -24 dBm, while the pair gate fell from 811.0 to 807.7 mV. The bias resistors are 7 kohm, which settles the gate in about 2 ns and leaves the sensitivity unchanged (tap 0 at -23.53 against -23.59 dBm).

Quiet current set the detector imbalance
   The imbalance between detector and replica scales with the quiet current, which the rectified current at the taps hardly follows. An 80 kohm rppd from vdd to each filtered gate bias lifts both pair gates by about 24 mV. The quiet level of det fell from 94 to 46 mV at tt, and the imbalance, over ten samples of an operating-point deck, from 2.47% to 1.36% of dV0 at tt (1.58% to 0.69% at slow_cold). The replica pair uses the quasi-static model, since its gate carries no RF, and its DC current is the same.

The latch carried most of the comparator offset
   With its latch mismatch switched off, the comparator alone fell from about 4.5 to 2.28 mV sigma. The latch devices now have twice their area, and the tail is 5 um instead of 16, so that the input pair sits near threshold and gains more ahead of the latch. A 3 um tail held 9 mV of hysteresis at slow, and 0.6 um never decided. Inside the comparator bench the offset was still 2.4 times the comparator's own (4.37 against 1.83 mV sigma at tt), and two of the ten samples stayed near +8 and -8 mV whatever was changed (400 fF input filters, a latch nMOS four times larger, an input pair four times larger).

Generated vias broke DRC on narrow devices
   On nMOS of 0.15 to 1 um the kit's generator puts the source and drain vias too close to the gate via (M1.d, M2.d, M1.b, V1.b, M3.b). The layout script turns those vias off and draws them below the channel, and small gate pads get a Metal2 patch. pMOS drawn without their bottom gate contact failed pSD.i, so they keep both. Long single fingers (xst0, l = 0.56 um) take conn_gates 0, because the gate bar reached over the contacts.

Drops onto the shared cascode bus broke M3.b and V3.b
   The cascode bus is shared by the CG sources above and the xm1 drains below, and drops from both sides fell closer than the via spacing. The bus now has a continuous Metal3 bar and vias are skipped on that bar only. An earlier skip rule had left the dummies' drains open in LVS.

LVS found no resistor
   Magic writes rppd without its extraction block (111/0), so LVS saw no device. layout/mark_resistors.py adds the block over the rppd implant after the stream is written. LVS also refused the wire estimate cw_casc as an ideal element, so the stage-1 schematic no longer has it.

The first stage-1 layout lost 6 dB of range to wiring
   The first drawing extracted to 12.7 dB of coarse range and -6.7 dB of gain at code 31. The output net carried 229 fF and the cascode node 255 fF of wiring, 98 fF of it from the cascode node to the output, which feeds current past the steering and turned the phase by 35 degrees from code 31 to code 0. Adding 33 fF from casc to out in the schematic reproduced it. Outputs now leave the array upward to the bus nearest their row, the trims sit at the array ends, and the CG fingers are contacted over half their width with staggered landings. The coupling is now 19 fF, the output carries 52 fF, the cascode node 105 fF and the dump 67 fF, and ``signoff run signoff/stage1.toml`` reads 18.40 to 18.47 dB of coarse range on the extracted layout at the four corners. Most of what is left comes from the generated contact columns of the 2 um fingers.

The drawn stage 1 detunes Ld1 in the whole circuit
   The 52 fF on the stage-1 output is far above the 15 fF wire estimate at drain1, so the Ld1 tank tuned lower and G(31,31) fell by about 4.6 dB. With the extracted stage 1 (a [[cell]] entry with its layout in the whole-circuit configuration) and Ld1 at 0.55 nH, the states bench read gain_max_db 5.09 dB at tt. Ld1 alone could not restore it: 0.40 nH gave 6.46 dB at slow but band_step_rms 0.268 dB, and 0.45 nH gave 4.64 dB and 0.203 dB. Ld1 is 0.45 nH, with the trims below.

The bit-3 and bit-4 trims over-trimmed on the extraction
   With the tank nearer the band, each dumping pair's trim loaded the tank more than the pair's own device had. At slow with 0.45 nH, codes with bit 4 dumping read 0.15 dB low at 17.7 GHz and 0.09 dB high at 21.2 GHz against 19 GHz and code 31, and bit 3 did the same at about 0.1 dB. The bit-4 branch was scaled to 0.65 (MIM 2.47 um, switch 2.33 um) and the bit-3 branch to about 0.85 (the smallest MIM, switch 2.18 um), in the schematic and in the layout script. band_step_rms at slow fell from 0.203 to 0.132 dB, and coarse_range of the stage alone to 18.19 to 18.27 dB.

The drawn array couples its cascode node to the output
   The extraction holds 19 fF from the cascode node to the output inside the array. It adds a quadrature current of about 0.4 of the signal at code 0, so the phase rms of the selected states rose from about 1 to 5.2 to 6.8 degrees, and stage-1 codes 0 to 4 rise by 0.2 to 0.26 dB from 17.7 to 21.2 GHz. It is left as it is: the phase row keeps 1.2 degrees of margin at slow_cold, and a neutralising capacitor to gate1 would make the input match move with the code.

The extracted stage 1 is too costly for the calibration bench
   Magic extracts one device a finger, 244 devices against the schematic's 54, and ngspice evaluates each of them at every step of the pilot. A 10 ns stretch of the whole circuit under a -40 dBm pilot (a scratch deck, tt) took 94 CPU s with the extracted stage 1 against 37 s with its schematic, for the same 4.8 thousand time points, so cal_tap would take about 2.5 times its hour a corner, past its 100-minute limit. A netlist of the project's own, Magic's extraction with its parallel fingers merged into 55 devices, matched the schematic in LVS, but the states bench read every gain 1.66 dB lower than with the finger-by-finger extraction, with the same steps. Magic's own run gives each node's junction area to a few devices (12.2 um2 on the output against 27.1 um2 in the sign-off's extraction), so the merged netlist carried less junction capacitance and the tanks tuned elsewhere. The sign-off's own extraction gives every finger its junction areas (0.38 um2 for an inner and 0.68 um2 for an end diffusion of a 2 um finger), so scripts/merge_fingers.py now merges its parallel fingers instead, and the whole-circuit configuration takes that netlist for stage 1 (``make build`` writes it through ``signoff extract``). The states bench reads the same figures with the merged netlist as with the finger-by-finger one, to every printed digit at tt (``signoff sim signoff/omesteer.toml states --corner tt`` against a scratch copy of the configuration with the sign-off's own extraction), and stage1_range the same at four corners (``signoff run signoff/stage1.toml`` against a scratch copy with the merged netlist), while the states bench took 182 CPU s at tt against 367 (the schematic's 186). These figures are extracted.

Fingers merged into ng read 4.5 dB high
   The first merged netlist wrote each group of fingers as one device with ng fingers. At slow it read G(31,31) at 14.1 dB against 9.5 dB finger by finger at 17.7 GHz, and the input reflection moved by 4 dB. The kit's model card divides the outer gate fringe by ng (cfrw = 2e-16/ng), so an 8 um device of four fingers has 6.7 fF of gate capacitance against 9.1 fF as four single devices (ss, 85 C, 19 GHz). The generator now writes m copies of one finger with the fingers' mean areas, which reads exactly as the extraction and still matches in LVS.

Ld1 at 0.41 nH cost band steps
   G(31,31) at slow was 8.91 dB on the extraction (states bench, ``signoff sim signoff/omesteer.toml states`` at each corner, extracted stage 1, as are the other figures of this entry), so Ld1 went from 0.45 to 0.41 nH, which brings its tank nearer the band (10.36 dB at slow). With the old trims band_step_rms then read 0.218 dB at slow_cold. Making stage 1 flat in a recompute left 0.121 dB and making stage 2 flat 0.211 dB, so stage 1's tilt dominated. Its bit-4 trim is now 2.1 um of MIM behind a 2.1 um switch (from 2.47 and 2.33 um), in the schematic and in the layout, and band_step_rms stays at or below 0.175 dB. A larger stage-2 input MIM (1.2 pF with 1.55 kohm) moved G(31,31) by -0.02 dB, because its capacitance detunes Ld1 as much as the smaller divider loss gains, and was not kept.

The detector driver sat at the edge of triode at slow
   At slow the driver's drain (the cascode node) sat at 0.302 V against a saturation voltage of 0.318 V, its output conductance was 3.5 mS against 1.6 to 2.4 mS at the other corners, and its gm 17.0 mS against 21.4 mS at tt. The gain from rf_out to the pair gate at 19 GHz was 19.4, 17.4, 19.2 and 20.2 dB (tt, slow, slow_cold, fast, from an operating point and AC run of a scratch copy of the detector bench, schematic), so the driver gave about 2 dB of the 3.2 dB between tt and slow. The driver is now 64 um in 8 fingers at about 58 uA/um (3.7 mA at tt, from a 2 um bias diode), the cascode 40 um, and the input MIM 0.86 pF, so the driver gate takes about 86% of rf_out. At slow the driver stays saturated (0.26 V of saturation voltage), and tap 0 moved to -26.26, -23.63, -25.15 and -28.22 dBm (tt, slow, slow_cold, fast; ``signoff sim signoff/omesteer.toml detector`` at each corner, schematic). The corner spread fell from 5.31 to 4.58 dB, its temperature part from 2.48 to 1.51 dB. A wider cascode (66 or 88 um) detuned Ldet and cost 4 to 8 dB of gate gain at slow, and 5 mA at the old density ran out of headroom at slow. More pair quiet current (the lift removed, or the pair gates 25 or 50 mV lower) gave 0.85 to 1.48 dB at slow in static scratch runs but loads the tank and raises the offset. Retuning Ldet or a smaller coupling MIM changed little, because the tank is limited by its gain and not by its tuning. The detector now adds 40 to 50 fF at rf_out, and G(31,31) at slow fell by about 0.3 dB.

Gear damped the output in the compression bench
   The compression bench ran the sign-off default, gear at reltol 1e-4 with 2 ps steps, and trtol 7. At slow_cold, trtol 1 moved the 1-dB point by 0.36 dB and the small-signal gain by 0.26 dB (on the extracted stage 1). On the present circuit at tt, against trapezoidal integration with 0.5 ps steps (small-signal gain 12.673 dB, compression at the top pilot window 0.666 dB, output 1-dB point -6.524 dBm), gear at trtol 1 still read 12.537 dB, 0.548 dB and -6.192 dBm, while trapezoidal integration with 1 ps steps read 12.663 dB, 0.660 dB and -6.504 dBm in 314 CPU s against 381. The bench now integrates trapezoidally at 1 ps (scratch copies of the bench for the other two settings). The supply bench divides sideband by carrier, but gear read it 0.18 dB high at slow_cold too (-38.031 dBc against -38.206 dBc with 0.5 ps trapezoidal steps at trtol 1, a scratch copy). It now integrates trapezoidally at reltol 1e-4 with steps of at most 1 ps, which reads -38.187 dBc in 176 CPU s against 324. Setting trtol to 1 as well cost 2.7 times the time for 0.015 dB.

The level set no longer reaches tap 0 at slow
   In the clean-clone sign-off run of this change, cal_tap at slow raised the pilot six times without the output crossing tap 0, so cal_ctrl set cal_fail and no entry was stored. The highest pilot of the level set is -32 dBm at the input, so tap 0 can be reached only where G(31,31) is at least 32 dB above the tap-0 level at rf_out. At slow, tap 0 now lies at -20.41 dBm (detector bench), 0.45 dB higher than before because the lifted pair bias costs sensitivity there, and G(31,31) is 10.37 dB (compression bench), about 1.2 dB lower than before because Ld1 and the trims are now tuned for the drawn stage 1. The sum falls 1.2 dB short. At tt the search stored entry 0 at -0.145 dB. The fix came from both sides. G(31,31) at slow rose to 9.95 dB with Ld1 at 0.41 nH, and tap 0 fell to -23.63 dBm with the detector driver at half density (both above), so tap 0 now needs -33.6 dBm of pilot at the input. ``signoff sim signoff/omesteer.toml cal_tap --corner slow`` then stored entry 0 at +0.035 dB after 0.568 us of pilot, at 25.2 mW, in 3954 CPU s (five other runs sharing the machine).

The detector settled through its output filter and its gate bias
   With the comparison slot cut to two clocks, the detector must settle to 1% of dV0 in 8 ns. A scratch copy of the detector bench at tt saved every node of the detector and averaged each over ten carrier periods after the +1.3 dB step. Two parts were slow. The pair gate rose by about 1.2 mV, pushed through the pair's gate-drain capacitance as dd moved, and relaxed with a time constant near 6 ns through its 7 kohm resistor into the 150 fF and 5.2 kohm bias filter, whose node moved by half as much. The lift divider and the driver gate moved by less than 0.1 mV. With that bias node held by an ideal 100 pF the gate still took about 4 ns, and dd kept a 3 ns tail even with a 1 kohm gate resistor, because det charges through R2 and RL (about 11 kohm) into its 200 fF filter and the comparator input, a second pole near 2.8 ns. det stood 8.4 mV (4.6% of dV0) from its final value 8 ns after the step. Each bias node now holds 2 pF, each gate resistor is 5 kohm, and the comparator-side filters are 40 fF. The 5 kohm resistors cost 0.25 dB of detector output at -24 dBm (280.0 against 296.9 mV at tt), and 3.5 kohm cost 0.49 dB. In the scratch bench, still with the 47 fF stand-in for the comparator, the error 8 ns after the step fell to 0.50, 0.36, 0.63 and 0.61% of dV0 (tt, slow, slow_cold, fast). Three earlier attempts on the gate network alone, at the 12 ns slot, had read 1.35 to 1.94% at tt (3.5 kohm gate resistors, a 2.6 kohm feed, a 148 fF coupling MIM), because they left the output pole as it was.

The StrongARM kicked det and tap by tens of millivolts
   The detector bench now carries the clocked comparator on det and tap and reads det - tap 20 ps before each rising edge. Its first run at tt read det 82 mV below its quiet level with the old 200 fF filters and 134 mV below with 40 fF, and tap 52 and 77 mV below. The StrongARM's 16 um2 input devices form and lose their channel charge at every edge, and the charge differs between the two sides with det - tap, so every read away from the trip was distorted. With 200 fF the settling read 7.8% and the tap shift 16.8% of dV0, and ``signoff sim signoff/omesteer.toml cal_tap --corner tt`` with 40 fF filters stored entry 0 at -0.706 dB. A preamplifier (cmp_preamp) now stands between the filters and the StrongARM: a pMOS pair on a resistor tail, cascodes with their gates on vss and 6 kohm loads, a gain of about 6 for 0.12 mW. Behind it det reads its quiet level at the edges to within 0.12 mV (dV0 of 183.43 mV against 183.54 mV from the operating point at tt).

A wide preamplifier pair coupled det's steps onto tap
   With a 28/0.25 um pair, tap moved by 1.5 mV (0.74% of dV0) 4 ns after the +1.3 dB step at slow. As det crosses the tap, the tail current moves to the tap device, and the tail node carries that device's gate charge onto tap. A 4 pF MIM on the tail made it worse (0.81%). The pair is now 14/0.25 um, 0.35% at slow. With the preamplifier as it now stands (its pair four devices a side, 6 kohm loads) and the StrongARM's pair split, the clean-clone sign-off run reads a settling error of 0.40, 0.28, 0.49 and 0.48% of dV0 8 ns after the step, a tap shift of 0.25, 0.41, 0.32 and 0.38%, a tap spacing error of 0.027, 0.019, 0.036 and 0.039 dB, and tap 0 at -25.95, -23.32, -24.81 and -27.90 dBm at rf_out (tt, slow, slow_cold, fast, detector bench, schematic). With the detector-side hold MIM on vbdet instead of vbd (the planted fault of this row) the same bench read 1.22% at tt and 1.18% at slow_cold.

The comparator's outliers came from one length draw a device
   The comparator bench's two samples near +8 and -8 mV were traced in scratch copies of their decks (tt, tap-0 falling trip), with the draws of one device group switched off at a time through a copy of the kit's device wrapper that still takes every draw, so the other devices kept theirs (the kit's own mm_ok=0 skips the draws and moves every later device's). With every MOS draw off the trips were +2.15 and +2.89 mV. In sample 7 (-6.32 mV) the input pair gave -3.25 mV, mostly its channel lengths (504.35 against 496.81 nm), the latch nMOS -2.75 mV and the latch pMOS -2.25 mV. In sample 5 (+9.43 mV) the input pair gave +3.5 mV and the latch pMOS +3.0 mV, again mostly length. The kit draws length and width once an instance, whatever its finger count, so a 32 um pair in four fingers averaged nothing. Each evaluation lifts both inputs by about 225 mV as the channel forms, and the offset depended on how that kick landed on the det and tap networks, so the ramp's old lag had hidden a hysteresis of about -4.5 mV. Splitting every side of the pair and of both latches into four devices of two fingers, which keeps the node capacitances, took the tap-0 sigma of the circuit without the preamplifier from 4.53 to 2.25 mV. Behind the preamplifier (above), which takes the kick, only the input pair is split: the latch split added 12 devices, evaluated at every time step of the pilot, for little at the input, and with all 18 more devices cal_tap ran past 1110 CPU s at tt and slow (four runs at once).

The offset rows were read from both trips and in coarse steps
   The comparator bench now steps det through a source in series with it once a clock, in the reset half, and reads the falling trip after eight above decisions in 0.25 mV steps (0.14% of dV0), with the rising trip and the hysteresis printed beside it. Before this change the rows read 2.73% (tap 0) and 3.42% (tap 7) of dV0 sigma at tt and 1.66% and 2.20% at slow_cold, with both trips averaged. With the preamplifier and its pair split into four devices a side, the StrongARM alone read 2.71% and 2.78% at tt. Splitting the StrongARM's input pair as well gave 2.01% and 2.09%, a 6 kohm preamplifier load alone 2.20% and 2.27%, and both together 1.80% and 1.84% with means of -0.01% and +0.01% (scratch copies of the ten tt decks). Both are kept, and ``signoff sim signoff/omesteer.toml comparator --corner slow_cold --samples 10`` reads 1.03% and 1.01% sigma with means of +0.01% and -0.13%. The hysteresis is one or two 0.25 mV steps. Earlier attempts, each a run of the same bench: a 5 um comparator tail with the latch at twice its area (3.69 to 2.73% at tap 0, tt, kept), 400 fF input filters, a latch nMOS four times larger, an input pair four times larger (3.11%) and an input pair halved (larger offsets). A preamplifier pair of twice the area coupled det's steps onto tap (above).

The calibration bench missed its CPU budget
   See "The calibration bench costs three times its plan" above: pins through resistors with KLU (63.7 to 41.8 CPU minutes for cal_tap), one multi-finger device per side of the detector pair (slower), and the comparison slot started at the acknowledge (0.592 to 0.516 us of pilot). The compression bench was moved from gear to trapezoidal integration at 1 ps steps, which is also cheaper (above). Later attempts: the compression bench runs only the nine input levels that its post reads (233 CPU s at tt against 382, the same figures, and the post refuses a bracket wider than 2 dB at the knee), the supply bench integrates trapezoidally (above), and cal_tap ends when cal_ctrl sets cal_fail instead of running on to its 4 us time-out. A 500 ohm resistor in place of the kit's clock buffer saved 9% of the Newton iterations of the wait but nothing under the pilot, and a whole run at tt took 2553 CPU s against 2497, so it was not kept. ngspice's counters on scratch copies of cal_tap at tt put 85% of the analysis time in device evaluation over 1191 equations. In the first 120 ns the run took 17.8 thousand iterations, 10.4 thousand with the comparator left unclocked and 5.2 thousand with the clock held, the floor of the 50 ps maximum step, so about 42% of the wait is the comparator's clocking. It stays clocked, because its kickback moves the quiet level by 1.8 mV. Under a -36 dBm pilot (8 ns at maximum gain) 22% of the steps were rejected at about three iterations a step, and neither the clock nor the comparator changed the count, so the RF circuit sets the steps there. On the circuit as it now stands (extracted stage 1 with merged fingers, detector driver at half density) cal_tap took 3954 CPU s at slow, which now calibrates instead of ending at cal_fail, and about 70 CPU minutes at tt, where its search covers 0.58 us of pilot against 0.42 us before. Why the tt run grew by more than its pilot time was not analysed. Measured again one bench at a time on an otherwise idle AMD EPYC machine (``/usr/bin/time`` around ``signoff sim signoff/omesteer.toml BENCH`` at one corner, README), cal_tap took 2000 CPU s at tt with the same err_db (-0.0935 dB), and every bench about half its time on the Xeon, so one whole ``signoff run`` adds up to 178 CPU minutes there. cal_tap at 33 minutes a corner still misses the 20 a corner that leaves a slower machine room, and the item stays open. The comparison slot is now two clocks with the walk one slot ahead of its decisions, and entry 0's stage-1 walk strides (README), which took the search under the pilot from 0.58 to 0.44 us at tt. With four cal_tap runs at once on the same machine (README), it took 1066 (tt), 1051 (slow), 1061 (slow_cold) and 937 CPU s (fast), against 2000 s at tt one run at a time before, and stored entry 0 at -0.036, -0.021, -0.080 and -0.028 dB against its tap (``signoff sim signoff/omesteer.toml cal_tap --corner tt,slow,slow_cold,fast -j 4``, stage 1 extracted). The first runs of the new slot also showed what the comparator costs here: with the StrongARM's latch split as well as its pair (18 more devices, evaluated at every time step of the pilot), tt and slow ran past 1110 CPU s.

The model's S-parameter runs grew tenfold with each port
   The first static deck of the model measured the buffer, the detector input and seven passives as one ten-port S-parameter run, and took 400 CPU s at tt. Bisecting the ports showed ngspice's run growing about tenfold with each port above seven (0.62 s with seven ports, 3.6 s with eight, 35 s with nine). The passives now go into decks of four ports, and all the two-port and one-port runs of the path take about 2 CPU s.

The compression deck stopped at its first time step
   With the detector's replica lift resistor on the wrong net (the planted fault of the gain-step row at typical), the model's compression deck stopped at 1e-14 s with 'timestep too small' on a code source, and the mismatch sample 1 at tt stopped the same way on two of its four states. An .ic or a .nodeset on the StrongARM's latch, removing the StrongARM, 2 kohm in the code lines and a clock parked high each moved the failure to another state or another node. itl4 of 100 cleared the mismatch sample but not the fault, and the default sparse solver in place of KLU cleared both at the same CPU time and within 0.0002 dB of the runs that had passed (scratch copies of the deck in those run folders). The deck now keeps the sparse solver.

A mismatch sample draws its devices in the order of the deck
   ngspice draws a sample's mismatch device by device in the order in which they appear, so two decks of the same seed describe the same chip only where their devices stand in the same order. The model's ladder, detector and comparator decks keep the bias, detector, ladder and preamplifier first and in one order, and so share one draw, and the calibration-block code checks that the ladder and detector decks read the same thresholds at tap 0 and tap 7. The two-ports of the signal path and the whole circuit are other draws. At three mismatch samples at tt the model's selected states lay 0.18 to 0.45 dB from the whole circuit of the same seed, against 0.07 dB at the nominal sample, because the two are different chips. The comparison with the transistors and the noise runs are therefore made at the nominal sample only.

A three-level detector law read the tap span wide at fast
   To save CPU time the model's law deck was cut from four levels to three, with a parabola in log(rise) through them in place of straight lines between four. In the clean-clone run of that change the tap-0 to tap-7 span in output power, read from the law and the ladder's thresholds, was 3.744 dB at fast against 3.703 dB with four levels and 3.685 dB from the detector bench's ramp crossings (3.599, 3.591 and 3.584 dB at tt), and the worst of the ten fast samples of the gain-step row rose from 0.371 to 0.395 dB against 0.4. The parabola does not follow the law's bend at fast, so the deck keeps four levels, which cost about 4 CPU s a run more.

The sign-off misses its CPU budget with the model
   The model adds 44 runs to one ``signoff run`` (ten mismatch samples and the nominal sample at four corners), each about 80 CPU s: its detector-law deck takes about 33 s (four levels, each held one 8 ns slot at 1 ps steps), the compression deck 18 s, the comparator's offsets 10 s, the ladder 2.5 s and the two-ports of the path 2 s. The first clean-clone run of the model took 215 CPU minutes for the whole ``.ci/run``. Attempts: the planted faults of the settling and band-step rows now rerun one bench at typical instead of four corners, through own rows at typical (about 15 CPU minutes); the model compares with the transistors and runs its noise decks at the nominal sample only (about 7 s a sample); the compression deck leaves out the parked StrongARM (22.0 against 18.0 CPU s in a run one after the other); the logic bench's model stops once its table is written; and a three-level law, which saved about 4 s a run, was not kept (above). Measured two runs at a time the benches now add up to about 235 CPU minutes (README). The detector bench and cal_tap took about 30% more CPU time than in the previous change's records on the same machine, so part of the miss is the machine's speed. Looser integration is not used to close it.

Rows not met after three attempts
---------------------------------

Tap-0 level over the corners
   Tap 0 lay at -20.41 dBm at rf_out at slow, above the -21 dBm edge of the aim. Attempts: a pair bias divider of 120 kohm (-20.56 dBm, from a three-level run), a 40 kohm pull-up on the driver gate (-20.02 dBm) and a driver of 44 and 48 um (-20.00 dBm). The 80 kohm divider that halved the quiet current costs 0.9 dB at slow, and without it slow sat at -21.28 dBm but the offset at tt was larger. The driver at half density (above) brought slow to -23.63 dBm, inside the aim and low enough for the level set, but fast now lies at -28.22 dBm, 1.2 dB below the aim's lower edge. That costs nothing in the calibration, because dV0 is set by lref and RL and the law is square there, but the spread over the corners, 4.58 dB, is still wider than the design wants. With the 5 kohm gate resistors (above), tap 0 lies at -25.95, -23.32, -24.81 and -27.90 dBm (tt, slow, slow_cold, fast; detector bench, schematic), fast 0.9 dB below the aim's lower edge.

Checks of the simulation set-up
-------------------------------

The model against the transistors
   The two-port cascade (model/path.py) was checked against the states bench's data of all 1024 states at tt (``signoff sim signoff/omesteer.toml states --corner tt``, stage 1 extracted): the cascade read at most 0.075 dB from the whole circuit at 19 GHz (0.054 dB higher on average) and 0.118 dB over the band, with the phase within 0.6 degrees and the worst input reflection within 0.002 dB. On the same data every state lay within 0.005 dB at 19 GHz (0.014 dB over the band) of G(31,31) plus each stage's own change from code 31 with the other stage at 31, so the stages still act independently, but the model does not lean on that: it cascades the two-ports of both stages at every code. Its noise figure is a Friis cascade of three sections, each measured from a noiseless 50 ohm source into a noiseless 50 ohm load, so it is an estimate: at maximum gain and 19 GHz it read 5.22 dB (tt), 6.81 (slow), 4.71 (slow_cold) and 4.05 dB (fast) against 5.01, 6.51, 4.54 and 3.90 dB from ``.noise`` of the whole circuit in the same runs (``signoff sim signoff/omesteer.toml model --corner tt,slow,slow_cold,fast --samples 0``). The model does not take the detector's own settling: the law deck reads each level one slot after it lands, and about 1 to 1.5% of a pilot step is left then, which moves a decision after a one-step change of state by less than 0.02 dB.

Poly resistors are noisy in .noise
   A 10 um by 1 um rppd was compared with an ideal resistor of 2.6 kohm at 1 MHz and 27 C (a scratch deck outside the project). Their output noise densities were 6.60 and 6.55 nV per root hertz, and 4kTR gives 6.56. The noise figure therefore counts the gate-bias and load resistors of the kit.

cal_tap's operating point at slow_cold needs the transient fallback
   Since the preamplifier loads became 6 kohm, the operating point of the whole circuit in cal_tap at slow_cold fails dynamic gmin, true gmin and source stepping, and ngspice's transient op finds it (the sign-off prints a note). A scratch copy of the deck's operating point converged directly with 4 kohm and 5.3 kohm loads and failed with 5.6 kohm and 6 kohm, and a nodeset on the StrongARM's output latch or on the preamplifier's tail and drains did not change that. The solution it finds has det, tap and the preamplifier nodes where the other benches put them (det 16.6 mV, tap 232.9 mV, the preamplifier tail 756 mV), with the output latch in whichever state it lands. The bench holds reset for 20 ns and the logic waits 1 us before the pilot, and the quiet level is read from 0.6 us, so the start does not enter the figures: entry 0 at slow_cold lay at -0.080 dB against the tap, as in the runs that converged directly with 4 kohm loads (-0.081 dB). The cause inside the solver was not found.

Design-review runs
------------------

Each run below is a make target, and its figures come from the schematic. The runs of R1 to R6 were made on the first landed circuit, before the band trims, the supply-path changes and the new calibration reference described above, so they record the first design and not the present one. They were also made before vcas got its diode stack in bias_cgm. That change leaves the bias currents as they were but moves vcas (0.94 V at tt against 0.91, 1.06 V at slow_cold against 0.86), so the states and compression figures of the sign-off run in the README differ from these by a few tenths of a dB.

Integration accuracy (C2)
   ``make review-integration``, on the circuit as it stood before the new detector bias, the larger comparator latch and the drawn stage 1: maximum gain, tap 0, the clock running and a -40 dBm pilot at 19 GHz, with the detector output averaged over 16 to 20 ns of pilot. Each setting is compared with trapezoidal integration at reltol 1e-4 and 1 ps steps, and the error is in percent of dV0 (180.6 mV at tt, 196.9 mV at slow_cold).

   .. list-table::
      :header-rows: 1

      * - Setting
        - Used by
        - tt
        - slow_cold
      * - trapezoidal, reltol 1e-3, trtol 1
        - cal_tap until this change
        - -2.96%
        - -2.44%
      * - trapezoidal, reltol 7e-4, trtol 1
        - none
        - -2.11%
        - -1.77%
      * - trapezoidal, reltol 5e-4, trtol 1
        - cal_tap
        - -1.44%
        - -1.22%
      * - the same, 2 ps steps
        - none
        - -1.90%
        - -1.49%
      * - gear, reltol 1e-4, trtol 7
        - sign-off default
        - -8.61%
        - -6.77%
      * - gear, reltol 1e-4, trtol 1
        - none
        - -1.30%
        - -1.09%
      * - gear, reltol 1e-4, trtol 7, 2 ps steps
        - supply bench, and the detector and compression benches until this change
        - -8.58%
        - -6.76%

   On the first landed circuit the cal_tap setting read -1.98% (tt) and -1.73% (slow_cold). Gear at trtol 7 loses the detector's rectified output even at 2 ps steps, so the figures of the detector bench that depend on the absolute rectified level (the tap-0 level at rf_out) read low, and the compression bench's output power may read low too. The supply bench divides sideband by carrier, which damping of the same kind leaves about unchanged, but that was not simulated. The rows at reltol 7e-4 and 5e-4 come from scratch copies of this deck on the same circuit, 20 ns of pilot each. cal_tap now integrates at reltol 5e-4, within the 2% aim at both corners, for about a third more time points than at 1e-3 (13.8 against 10.7 thousand in these 20 ns at tt). The detector bench now uses trapezoidal integration at reltol 1e-4 with 1 ps steps (its own comparison is in the failures above), and the compression bench keeps trtol at 1. On a 20 ns stretch of pilot the 1 ps reference took 212 s, the cal_tap setting 162 s, its 2 ps variant 162 s, gear at trtol 7 324 s and gear at trtol 1 573 s of CPU (first landed circuit, a loaded machine).

Crossed corners
   ``make review-crossed`` runs each block's shortest bench once at three corners where process, supply, temperature and passives pull apart, from review/crossed.toml, outside CI: fast_hot_low (ff, 1.14 V, 85 C, fast passives), slow_cold_fast_passives (ss, 1.14 V, -40 C, fast passives) and fast_slow_passives (ff, 1.26 V, -40 C, slow passives). slow_cold, the fourth crossing, is a sign-off corner. The comparator ran at its nominal sample only. The figures below come from the present circuit, with the extracted stage 1 (fingers merged) and the detector driver at half density, in 1041 CPU s. Every block worked at every crossing, and every row that these benches feed was met there, including max_gain, which its row holds at the slow corners only. cal_tap was not run at the crossings.

   .. list-table::
      :header-rows: 1

      * - Figure (bench)
        - fast_hot_low
        - slow_cold_fast_passives
        - fast_slow_passives
      * - Start-up, ns (startup)
        - 187
        - 208
        - 227
      * - Least mu (stab)
        - 1.074
        - 1.086
        - 1.127
      * - Raw range, dB (states)
        - 21.13
        - 21.27
        - 21.58
      * - Highest calibrated gain, dB (states)
        - 4.13
        - 9.39
        - 8.18
      * - Phase rms, degrees (states)
        - 4.79
        - 5.85
        - 6.20
      * - Worst S11, dB (states)
        - -10.28
        - -12.76
        - -13.55
      * - band_step_rms, dB (states)
        - 0.203
        - 0.154
        - 0.186
      * - dV0, mV (ladder)
        - 166.3
        - 165.9
        - 199.0
      * - Tap 0 error, dB (ladder)
        - -0.084
        - -0.142
        - -0.108
      * - Offset at tap 0 and tap 7, % of dV0 (comparator)
        - -0.44, +0.44
        - -0.88, +0.88
        - +0.43, +1.30

   The highest calibrated gain at fast_hot_low (4.13 dB) is the lowest of any corner, because the fast devices run hot at the low supply, and it keeps only 0.13 dB above the 4 dB that the row holds at the slow corners. At that crossing G(31,31) is 8.13 dB, so the level set reaches tap 0 only if tap 0 lies at or below -23.9 dBm at rf_out. The detector bench was run there as well (``signoff sim review/crossed.toml detector --corner fast_hot_low``, 415 CPU s): tap 0 lies at -25.21 dBm, 1.3 dB inside that bound, and the tap spacing, settling and tap shift rows were met (0.037 dB, 0.94% and 0.29% of dV0).

Calibration with mismatch
   ``make mismatch`` runs cal_tap at tt with three fixed mismatch seeds, outside CI. On the present circuit (extracted stage 1, detector driver at half density) it stored entry 0 at +0.006, +0.157 and -0.171 dB against its tap (samples 1 to 3), after 0.564, 0.580 and 0.352 us of pilot, where the nominal run read -0.094 dB. Sample 2 lies 0.057 dB above the -0.6 to +0.1 dB window that the cal_tap row holds at the nominal sample. A spread of that size is what the comparator and detector offset leaves (2.73% of dV0 sigma at tap 0 and tt, about 0.12 dB of power, open in signoff/pending). The four runs took 15108 CPU s in all.

Reference ladder (R1 and the reversed tap order)
   ``make review-ladder``, with lref of 18 uA. The tap ratio error is the threshold of tap 0 over tap 7, in power, against 3.5 dB. The errors of taps 1 to 6 fall about linearly toward tap 7.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Tap 0 error (dB)
        - Tap 7 threshold (mV)
        - One-tap switch, 0.5% of dV0
        - Tap 0 to 7, error at 12 ns
      * - tt
        - -0.008
        - 78.5
        - 4.5 ns
        - 0.55%
      * - slow
        - -0.085
        - 89.5
        - 5.6 ns
        - 1.00%
      * - slow_cold
        - +0.049
        - 83.3
        - 5.3 ns
        - 0.88%
      * - fast
        - +0.107
        - 67.4
        - 3.5 ns
        - 0.32%

   The ratios drift by up to 0.1 dB over the corners because of the replica's output resistance, so the model must take the ratios of its own corner. The large switch from tap 0 to tap 7 happens only when a window changes, together with a pilot raise.

Step tables (R2)
   ``make review-steps`` at tt. Stage 1 steps from 0.18 dB at code 31 to 1.84 dB at code 0, with larger steps where bit 3 or bit 4 turns on (1.37 dB at code 8, 1.05 dB at 16, 0.93 dB at 24). Stage 2 steps from 0.20 dB to 0.31 dB over its 7.4 dB of range, so every stage-1 step lies within the reach of stage 2 and the stored steps stay below 0.31 dB.

Comparator offset and kickback (R3)
   ``make review-comparator``, ten mismatch samples at tt, with both inputs on the real detector and ladder networks. The comparator's own offset is -2.2 mV mean and 4.5 mV sigma (-9.6 to +5.0 mV). The quiet imbalance of the detector pair and loads adds 5.3 mV sigma, so the total is about 7 mV sigma, 4% of dV0 against the 2% budget. The kickback left 20 ps before the decision is -5.7 to -10.2 mV in every sample. It is systematic and is probably the bench's 0.1 pF lref capacitance on the tap-0 node, which breaks the input matching for tap 0 alone. This row of the budget is not met yet.

Compression at the pilot levels (R4)
   ``make review-compress``, at maximum gain (code 31 in both stages), which is harsher than calibration, where the gain falls as the pilot rises.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Small-signal gain (dB)
        - Compression at -20 dBm input (dB)
        - Output 1-dB point (dBm)
      * - tt
        - 17.84
        - 1.58
        - -5.02
      * - slow
        - 15.42
        - 1.03
        - -5.74
      * - slow_cold
        - 13.00
        - 1.14
        - -8.67
      * - fast
        - 18.10
        - 1.67
        - -4.88

   At -20 dBm input the output sits near -4 dBm at maximum gain, close to its 1-dB point. In the last window of a real calibration the states lie 12 to 15.5 dB below maximum, so the output stays near the tap-0 level of about -24 dBm. The compression at those states has not been simulated yet. The model must take it from a sweep at those states, not from this maximum-gain sweep. The output 1-dB point misses the stretch aim of -5 dBm at three corners, mostly because of the 9.3 ohm series resistor at the output.

Detector law (R5)
   ``make review-detector``, with lref of 18 uA.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Tap-0 level at rf_out (dBm)
        - dV0 (mV)
        - Settling error 12 ns after +1.3 dB
      * - tt
        - -23.52
        - 175.6
        - 0.89%
      * - slow
        - -20.65
        - 196.7
        - 1.10%
      * - slow_cold
        - -23.21
        - 189.0
        - 1.14%
      * - fast
        - -25.33
        - 154.7
        - 0.06%

   The law is square (1.00 to 1.05 dB per dB between -33 and -24 dBm at tt) and compresses above about -22 dBm. The tap-0 level at slow lies 0.35 dB outside the -24 +- 3 dBm window, and the settling after a 1.3 dB step misses the 1% aim at three corners. Both stay open for the corner work.

Stage phase (R6)
   ``make review-phase`` at tt. Stage 1 moves by 0.34 degrees from code 0 to code 31 and stage 2 by 9.41 degrees. Over the placements of the top target, the selected states have a phase spread of 0.74 to 0.89 degrees rms, well inside the 4 degrees budgeted for the cascode admittance.
