# omesteer

omesteer is a K-band current-steering variable-gain amplifier for the receive channel of a 17.7 to 21.2 GHz SATCOM phased-array beamformer on IHP SG13G2. It gives 32 gain states 0.5 dB apart over a 15.5 dB range. At power-up it calibrates itself: a square-law detector at the output, an rppd reference ladder and a StrongARM comparator behind a preamplifier let the calibration logic pick, from the 1024 raw states of the two steering stages, the 32 that best fit the ladder while a 19 GHz pilot is applied.

```
 rf_in --Lg--+--[stage1]--Ld1--+--[stage2]--Ld2--+--[out_buffer]--+--> rf_out (50 ohm)
             Ls1     ^ code1[4:0]       ^ code2[4:0]                |
                     |                  |                    [power_det]--Ldet
 [bias_cgm]  vb1 vb2 vcas vbsf vbdrv vbdet                    det |  rep
                     |                  |                         |    \
      [cal_ctrl] <-above- [strongarm] <- [cmp_preamp] <-tap- [ref_ladder] <-- lref
 clk, rst_n, pilot_ack --> cal_ctrl --> pilot_en, pilot_up, tap_sel[7:0], cal_done, cal_fail
```

Each stage is an sg13_lv nMOS cascode whose common-gate device is split into a main device and five binary pairs. A code bit steers its pair's current either to the load tank or to a dump node, so the code sets the share of the stage current that reaches the load while the stage current stays constant. While a pair dumps, a small MIM behind a narrow switch stands in for its drain admittance at the load, so the tank keeps its tuning over the code. Stage 1 is the coarse stage (about 18.7 dB of range) and stage 2 the fine stage (about 3.3 dB, in steps of 0.06 to 0.13 dB). A constant-gm bias sets every current, and an nMOS source follower drives 50 ohms. The inductors are lumped models with a Q of 10 at 19 GHz, outside the drawn core. Stage 1 is drawn, and every whole-circuit bench simulates its extraction (see below). A Python model of every state runs the calibration's full search with the errors of its own corner and mismatch sample, and the calibration logic goes through the kit's stock OpenROAD flow. The datasheet, doc/datasheet.rst, describes the IP as you use it.

## Results

Every figure below comes from the run `signoff run signoff/omesteer.toml` that `.ci/run` made on a clean clone of this change. Stage 1 is simulated from its extraction, the other blocks from their schematics. Each bench runs at the corners that its row names: tt (1.2 V, 27 C), slow (ss, 1.14 V, 85 C), slow_cold (ss, 1.14 V, -40 C) and fast (ff, 1.26 V, -40 C). Rows marked (own) are the project's own, held beside the specification's.

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Calibration of one tap, chosen state against the tap in detector power (cal_tap) | -0.6 to +0.1 dB | -0.036 | -0.021 | -0.080 | -0.028 |
| Supply power while calibrating (cal_tap, tt only) | at most 32 mW | 27.52 |  |  |  |
| Raw gain range at 19 GHz (states) | at least 16.5 dB | 21.41 | 21.37 | 21.50 | 21.37 |
| Highest calibrated gain at 19 GHz, top target 4 dB below the highest state (states, slow corners) | at least 4 dB |  | 5.96 | 7.61 |  |
| RMS phase of the 32 selected states at 19 GHz, worst placement in 0.01 dB steps (states) | at most 8 degrees | 5.39 | 5.95 | 6.70 | 5.24 |
| Worst input reflection, every state, 17.7 to 21.2 GHz (states) | at most -7 dB | -12.48 | -11.75 | -13.06 | -13.04 |
| RMS step error of the states picked at 19 GHz, worst of band and of placement in 0.01 dB steps (states, own) | at most 0.22 dB | 0.204 | 0.181 | 0.175 | 0.208 |
| Least mu from 0.5 to 60 GHz over 124 states (stab) | at least 1 | 1.099 | 1.128 | 1.138 | 1.078 |
| Bias start-up to 2% of final current after a 100 ns ramp (startup) | at most 1000 ns | 219 | 280 | 275 | 163 |
| Sidebands of a 10 mV 50 MHz supply tone at maximum gain (supply, slow corners) | at most -35 dBc |  | -41.43 | -38.48 |  |
| Offset at tap 0 referred to the detector, falling trip, sigma of ten samples (comparator, own) | at most 2% of dV0 | 1.80 |  | 1.03 |  |
| Offset at tap 0, falling trip, mean of ten samples (comparator, own) | -1 to +1% of dV0 | -0.01 |  | +0.01 |  |
| Offset at tap 7, falling trip, sigma of ten samples (comparator, own) | at most 2% of dV0 | 1.84 |  | 1.01 |  |
| Offset at tap 7, falling trip, mean of ten samples (comparator, own) | -1 to +1% of dV0 | +0.01 |  | -0.13 |  |
| Tap spacing in output power, worst deviation from 0.5 dB (detector, own) | at most 0.05 dB | 0.027 | 0.019 | 0.036 | 0.039 |
| Detector settling error 8 ns after a pilot step, read by the comparator (detector, own) | at most 1% of dV0 | 0.40 | 0.28 | 0.49 | 0.48 |
| Tap-0 threshold shift after the strongest pilot (detector, own) | at most 0.5% of dV0 | 0.25 | 0.41 | 0.32 | 0.38 |
| Noise figure at maximum gain, 19 GHz (noise, stretch) | at most 8 dB | 5.01 | 6.51 | 4.54 | 3.89 |
| Output 1-dB compression point at 19 GHz (compress, stretch) | at least -5 dBm | -7.63 (unmet) | -8.00 (unmet) | -9.35 (unmet) | -7.69 (unmet) |
| RMS gain-step error after calibration, worst frequency and placement, worst of ten mismatch samples (model) | at most 0.4 dB | 0.295 | 0.248 | 0.267 | 0.371 |
| The same at the nominal sample (model; own row at tt) | at most 0.4 dB | 0.190 | 0.161 | 0.215 | 0.251 |
| Model against the transistors at the 32 states of the nominal search, 19 GHz (model) | at most 0.3 dB | 0.075 | 0.105 | 0.079 | 0.054 |
| Failures of the logic bench around the model's table (logic, tt only) | 0 | 0 |  |  |  |
| Outputs unknown after reset in Icarus (logic, tt only) | 0 | 0 |  |  |  |
| Worst setup slack of the routed logic, slow and fast libraries, 5% derate (flow) | at least 0 ns | 0.224 |  |  |  |
| Worst hold slack of the routed logic, slow and fast libraries, 5% derate (flow) | at least 0 ns | 0.079 |  |  |  |
| Routing and DRC violations of the routed logic (flow) | 0 | 0 |  |  |  |
| Power of the routed logic over one calibration, 250 MHz, typical library (flow, own) | at most 2 mW | 1.71 |  |  |  |
| Supply power of the whole IP while calibrating, cal_tap's analog figure plus the routed logic (goal) | at most 32 mW | 29.23 |  |  |  |

At every corner the logic waited, asked for the pilot, set the level and stored entry 0, after 0.44 (tt), 0.46 (slow), 0.40 (slow_cold) and 0.37 us (fast) of pilot. Tap 0 lies at -25.95 (tt), -23.32 (slow), -24.81 (slow_cold) and -27.90 dBm (fast) at rf_out (detector bench), so the highest pilot of the level set, -32 dBm at the input, reaches it at every corner with G(31,31) of 9.96 dB at slow. The whole analog top draws 22.8 mA at tt with the comparator idle (states bench). The row supply_power counts the analog rail alone, and the goal supply_whole_mw adds the routed logic's 1.71 mW to it. At the top pilot window (-20 dBm at the input) the amplifier at maximum gain is 0.50 (slow) to 1.14 dB (fast) into compression (compression bench). The output 1-dB point, a stretch row, misses at every corner. cal_tap's operating point at slow_cold converges only through ngspice's transient fallback, which the sign-off notes (design notes).

The own rows band_step_typical, detector_settling_typical and gain_step_typical hold the same limits as band_step_rms, detector_settling and gain_step_rms at typical alone, so that each planted fault reruns one run instead of four or forty. Rows not met or not built yet are listed with their reasons in signoff/pending, which CI prints. The detector bench integrates trapezoidally at 1 ps steps, which read within 0.61% of dV0 of 0.5 ps steps on the detector before its preamplifier and new filters (design notes).

### Comparison slot

cal_ctrl takes one decision every two clocks (8 ns at 250 MHz), and the walk runs one slot ahead of its decisions. The StrongARM evaluates at every rising edge while clk is high, and its latch holds the decision while clk is low.

| Edge | What happens |
|---|---|
| First rising edge of a slot | Codes and tap take the next state of the walk. The StrongARM decides on the state of the slot before, which has had 8 ns to settle. |
| Falling edge after it | cal_ctrl captures above in one flip-flop, while the StrongARM is in reset. |
| Next first rising edge | cal_ctrl uses the captured decision. A walk that ends on it drops the state that it has already applied and takes its result from the state judged. |

Entry 0 walks stage 1 down four codes at a time from 31 and back up one code at a time to the lowest code above the tap, then stage 2 down from 31. Every later entry walks stage 1 down one code at a time from the previous entry's code. The first slot of each walk and of each level-set comparison is skipped, because its decision judged the state before the walk. A two-stage comparator keeps the StrongARM's kick off det and tap: a static pMOS preamplifier (cmp_preamp, gain about 6, 0.12 mW) drives the StrongARM, so the 40 fF filters on det and tap settle within 0.6% of dV0 in 8 ns.

### Model

The model (model/, `make model CORNER=tt`) is one command bench that runs its own block runs at its corner and mismatch sample through the sign-off's corner header and netlist. Each block of the signal path is a two-port from its own S-parameter run: stage 1 with its source inductor and stage 2 at each of their 32 codes, the buffer, the detector's input and every passive of the path. The path of each of the 1024 states is their cascade with the tanks and wire loads between them (model/path.py). The calibration path comes from four decks: the tap thresholds and tap-switch settling, the detector law at three output powers read one slot after each lands, the comparator and detector offset at tap 0 and tap 7 (falling trip), and the compression at the pilot level of each window. The search (model/search.py) then runs cal_ctrl's walk slot by slot, with each decision one slot behind the codes, the stride of entry 0 and the pilot raises, and a comparator that sees the detector and tap with the settling left from the state before. It runs the whole calibration at 400 placements of the pilot (0 to 4 dB in 0.01 dB steps) and prints the worst gain-step error over the band and the placements. At the nominal sample it also simulates the whole circuit at the 32 states of the nominal search and prints the largest difference at 19 GHz (agree_db), and a noise estimate of every state.

A mismatch sample draws its devices in the order of the deck, so the model's block runs and a whole-circuit deck of the same seed are different chips, and the comparison with the transistors is made at the nominal sample only (design notes). The model does not take the detector's own settling: each law level is read one slot after it lands, and the 1 to 1.5% of a step left then moves a decision after one code step by less than 0.02 dB. At tt the cascade lies within 0.075 dB of the whole circuit at 19 GHz for every one of the 1024 states (design notes).

### Calibration logic and its flow

cal_ctrl (rtl/) is the walk described above with a 32-entry table that gain_sel reads after cal_done. Each table entry has its own clock gate, the kit's sg13g2_lgcp_1, and the timer and the search registers are clocked only when they can change, which took the routed power over one calibration from 8.35 to 1.71 mW. The logic bench (scripts/logic_bench.py, `make logic`) runs the model at tt for its table of detector rises and tap thresholds, writes that table, and runs cal_ctrl in Icarus against an analog model that reads it (tests/logic/cal_model_tb.sv). Every stored entry must equal the model's own search, in six cases: a normal run, a reset in the middle of the level set, no acknowledge, a pilot too strong at the first comparison, a pilot never strong enough and stage 2 running out. The reset test (tests/logic/cal_ctrl_reset_tb.sv) drives every input both ways during reset and counts unknown outputs after it.

The flow script (scripts/flow_bench.py, `make flow`) runs cal_ctrl through the kit's stock OpenROAD flow at 250 MHz with the slow and fast libraries (flow/), times the routed design at both with a 5% derate, and takes its power at the typical library from a VCD of one whole calibration in Icarus, mapped onto the routed netlist's pins. 1099 of its 4600 pins take their activity from the VCD, and OpenSTA propagates the rest. The comparator's decision is constrained as valid 1 ns into the high phase and is captured on the falling edge. The routed logic drives its codes 2.32 ns after the clock at its root at the slow library, later than the 0.1 ns that the detector bench gives a pilot step (design review, E1, and signoff/pending).

### Stage 1 drawn

Stage 1 is laid out by one Magic script (layout/stage1.tcl, `make layout`) from the kit's device generators: 62 unit common-gate devices with the load and dump devices of each pair interleaved and the binary bits common-centroid, a dummy at each end, and one cascode bus shared by every common-gate source and the drains of the gain device. `signoff run signoff/stage1.toml`, in the same clean-clone `.ci/run`, reads it clean in the kit's KLayout DRC, matched in netgen LVS, and extracted with capacitance only:

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Coarse range at 19 GHz, code 31 minus code 0, extracted (stage1_range) | at least 15.5 dB | 18.13 | 18.07 | 18.16 | 18.13 |

![Stage 1 layout](doc/stage1_layout.png)

The picture is made by `make layout-picture` (layout/plot_layout.py). The output of the drawn stage carries 52 fF of wiring, which detuned Ld1, so Ld1 is now 0.41 nH and the bit-3 and bit-4 trims are smaller. Every whole-circuit bench simulates the extracted stage 1. `make build` extracts it with `signoff extract signoff/stage1.toml stage1`, and scripts/merge_fingers.py (its generator, tested in tests/test_merge_fingers.py) merges the 227 parallel fingers into 41 devices, each m copies of one finger with the fingers' mean junction areas, into build/extracted_merged/stage1.spice. signoff/omesteer.toml names that netlist as stage 1's extraction. It reads the same figures as the finger-by-finger extraction (states at tt to every printed digit, stage1_range at four corners) at the schematic's cost (states bench 182 CPU s at tt against 367). The drawn array holds 19 fF from its cascode node to its output, which raises the phase rms of the selected states to 5 to 7 degrees.

## Simulation cost

CPU time (user and system) of each bench at one corner with one ngspice thread, on an AMD EPYC machine with 8 cores, measured two runs at a time as a 2-core machine would run them (`/usr/bin/time` around `signoff sim signoff/omesteer.toml BENCH --corner C`, the flow script run by itself under `/usr/bin/time`). The model's mismatch samples were read from the model's own CPU count (its ngspice runs and its Python) in the clean-clone run, with eight runs at once. The runs of one `signoff run` are counted from the sign-off configuration:

| Bench | CPU time at one corner | Runs in one `signoff run` | CPU minutes in one `signoff run` | Note |
|---|---|---|---|---|
| cal_tap | 1515 s (tt) | 4 | 101.0 | 0.44 us of pilot in the search at tt |
| model | 94 s (tt, nominal), about 80 s a mismatch sample | 4 + 40 | 59.6 | ten samples at each corner; the comparison with the transistors and the noise runs at the nominal sample only |
| detector | 326 s (tt) | 4 | 21.7 | 97 ns and 38 ns of pilot at 1 ps steps, with the clocked comparator |
| comparator | 297 s for ten samples (tt) | 20 | 9.9 | ten mismatch samples at tt and at slow_cold |
| compress | 145 s (tt) | 4 | 9.7 | |
| states | 114 s (tt) | 4 | 7.6 | |
| flow | 346 s | 1 | 5.8 | synthesis to the routed design, timing at two libraries, power over one calibration |
| supply | 117 s (slow) | 2 | 3.9 | |
| logic | 85 s | 1 | 1.4 | the model at tt for its table, then Icarus |
| stab | 27 s (tt) | 4 | 1.8 | |
| startup | 14 s (tt) | 4 | 0.9 | |
| noise | 3 s (tt) | 4 | 0.2 | |
| faults | 326 s, 114 s, 94 s and 85 s | 4 | 10.3 | the detector, states and model benches and the logic bench, each once at tt |
| stage1 configuration | about 60 s for the whole run | 1 | 1.0 | DRC, LVS, extraction, stage1_range at four corners and the layout fault |

The sum is about 235 CPU minutes, over the 200 that the project allows itself so that a 2-core machine finishes CI inside two hours, and cal_tap takes 25 CPU minutes at tt, over its 20. The clean-clone `.ci/run` of this change, with up to eight runs at once, took 42 minutes of wall time and 258 CPU minutes in all (build, tests and both configurations, from `/usr/bin/time` around it). The same benches took about 30% less on the same machine in the previous change's records (cal_tap 1066 s at tt with four runs at once, the detector 230 s), so the machine's own speed moves these figures by that much, and at that speed the sum would come to about 165 CPU minutes. As measured here it misses the budget, and the item stays open in signoff/pending with the attempts in the design notes. Under the pilot cal_tap's time steps are set by the RF circuit with the detector pair's non-quasi-static model, and its integration is not loosened, because the design notes show that looser settings read the detector several percent low.

## Set-up

You need the tools of this machine: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13, Magic, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, pytest and the klayout module (and matplotlib for the datasheet's plots), GNU make, and `signoff`, the sign-off command that the project needs. Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in signoff/pending.

Run the main job, the whole circuit calibrating one tap at typical. It prints its time from the cost table above (about 25 CPU minutes):

    make calibrate

Run the tests (measurement scripts, the model's arithmetic and search, the layout's resistor marker, the flow script's report readers, and the Icarus testbenches of the calibration logic, among them the logic bench on a made-up table):

    make test

`signoff run` also plants five faults from tests/faults/ in a copy of the project: stage 2's bit-2 gates swapped, which the band-step row at typical must catch; the detector's gate-bias hold MIM on the wrong net, which the settling row at typical must catch; the replica's lift resistor on the detector's bias node, which the model's gain-step row at typical must catch; a fine walk in cal_ctrl that stores the step it has already taken, which the logic bench must catch; and a trim switch of the stage-1 layout on the wrong code net, which LVS must catch.

`make sim BENCH=states CORNER=tt` runs one bench at one corner. `make model CORNER=slow` runs the model at one corner, `make logic` the logic bench and reset test, `make flow` the OpenROAD flow of cal_ctrl, and `make datasheet-plots` draws the datasheet's plots from the last `make signoff`. `make signoff` runs the whole sign-off of the circuit, which CI runs on every configuration in signoff/ (omesteer and stage1). `make layout` draws stage 1, and `make layout-drc`, `layout-lvs` and `layout-extract` check it. The design-review runs are `make review-ladder`, `review-comparator`, `review-detector`, `review-steps`, `review-phase`, `review-compress`, `review-integration` and `review-integration-detector`. Two long runs stay outside CI: `make review-crossed` runs each block's shortest bench at the crossed corners, and `make mismatch` runs cal_tap at tt with three fixed mismatch seeds.
