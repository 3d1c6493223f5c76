# omesteer

omesteer is a K-band current-steering variable-gain amplifier for the receive channel of a 17.7 to 21.2 GHz SATCOM phased-array beamformer on IHP SG13G2. It gives 32 gain states 0.5 dB apart over a 15.5 dB range. At power-up it calibrates itself: a square-law detector at the output, an rppd reference ladder and a StrongARM comparator let the calibration logic pick, from the 1024 raw states of the two steering stages, the 32 that best fit the ladder while a 19 GHz pilot is applied.

```
 rf_in --Lg--+--[stage1]--Ld1--+--[stage2]--Ld2--+--[out_buffer]--+--> rf_out (50 ohm)
             Ls1     ^ code1[4:0]       ^ code2[4:0]                |
                     |                  |                    [power_det]--Ldet
 [bias_cgm]  vb1 vb2 vcas vbsf vbdrv vbdet                    det |  rep
                     |                  |                         |    \
                [cal_ctrl] <--above-- [strongarm] <--tap-- [ref_ladder] <-- lref
 clk, rst_n, pilot_ack --> cal_ctrl --> pilot_en, pilot_up, tap_sel[7:0], cal_done, cal_fail
```

Each stage is an sg13_lv nMOS cascode whose common-gate device is split into a main device and five binary pairs. A code bit steers its pair's current either to the load tank or to a dump node, so the code sets the share of the stage current that reaches the load while the stage current stays constant. While a pair dumps, a small MIM behind a narrow switch stands in for its drain admittance at the load, so the tank keeps its tuning over the code. Stage 1 is the coarse stage (about 18.7 dB of range) and stage 2 the fine stage (about 3.3 dB, in steps of 0.06 to 0.13 dB). A constant-gm bias sets every current, and an nMOS source follower drives 50 ohms. The inductors are lumped models with a Q of 10 at 19 GHz, outside the drawn core. Stage 1 is drawn (see below). The whole-circuit benches simulate its schematic, with the wiring of its extraction on its input and output nets.

## Results

Every figure below comes from the schematic, in the run `signoff run signoff/omesteer.toml` that `.ci/run` made on a clean clone of this change. It runs each bench at the corners that its row names: tt (1.2 V, 27 C), slow (ss, 1.14 V, 85 C), slow_cold (ss, 1.14 V, -40 C) and fast (ff, 1.26 V, -40 C). Rows marked (own) are the project's own, held beside the specification's.

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Calibration of one tap, chosen state against the tap in detector power (cal_tap) | -0.6 to +0.1 dB | 0.064 | -0.043 | -0.061 | -0.102 |
| Supply power while calibrating (cal_tap, tt only) | at most 32 mW | 27.49 |  |  |  |
| Raw gain range at 19 GHz (states) | at least 16.5 dB | 22.03 | 22.17 | 22.50 | 21.85 |
| Highest calibrated gain at 19 GHz, top target 4 dB below the highest state (states, slow corners) | at least 4 dB |  | 7.46 | 9.21 |  |
| RMS phase of the 32 selected states at 19 GHz, worst placement (states) | at most 8 degrees | 1.04 | 1.04 | 1.18 | 1.08 |
| Worst input reflection, every state, 17.7 to 21.2 GHz (states) | at most -7 dB | -11.65 | -10.89 | -12.02 | -12.42 |
| RMS step error of the states picked at 19 GHz, worst of band and placement (states, own) | at most 0.22 dB | 0.118 | 0.153 | 0.158 | 0.123 |
| Least mu from 0.5 to 60 GHz over 124 states (stab) | at least 1 | 1.099 | 1.128 | 1.138 | 1.078 |
| Bias start-up to 2% of final current after a 100 ns ramp (startup) | at most 1000 ns | 212 | 271 | 268 | 158 |
| Sidebands of a 10 mV 50 MHz supply tone at maximum gain (supply, slow corners) | at most -35 dBc |  | -40.94 | -37.99 |  |
| Offset at tap 0 referred to the detector, sigma of ten samples (comparator, own) | at most 2% of dV0 | 3.69 (unmet) |  | 2.06 (unmet) |  |
| Offset at tap 0, mean of ten samples (comparator, own) | -1 to +1% of dV0 | -0.76 |  | -0.54 |  |
| Offset at tap 7, sigma of ten samples (comparator, own) | at most 2% of dV0 | 4.41 (unmet) |  | 2.76 (unmet) |  |
| Offset at tap 7, mean of ten samples (comparator, own) | -1 to +1% of dV0 | -0.27 |  | +1.13 (unmet) |  |
| Tap spacing in output power, worst deviation from 0.5 dB (detector, own) | at most 0.05 dB | 0.042 | 0.042 | 0.070 (unmet) | 0.042 |
| Detector settling error in its slot (detector, own) | at most 1% of dV0 | 0.88 | 1.39 (unmet) | 1.36 (unmet) | 0.47 |
| Tap-0 threshold shift after the strongest pilot (detector, own) | at most 0.5% of dV0 | 0.31 | 0.39 | 0.29 | 0.49 |
| Noise figure at maximum gain, 19 GHz (noise, stretch) | at most 8 dB | 4.14 | 5.39 | 3.53 | 3.24 |
| Output 1-dB compression point at 19 GHz (compress, stretch) | at least -5 dBm | -5.64 (unmet) | -6.12 (unmet) | -7.50 (unmet) | -5.47 (unmet) |
| RMS gain-step error after calibration (model) | at most 0.4 dB | not built yet | | | |
| Model against transistors at the 32 selected states (model) | at most 0.3 dB | not built yet | | | |

At every corner the logic waited, asked for the pilot, set the level and stored entry 0 without cal_fail. The level set and the search took 0.46 (fast) to 0.59 us (tt) of pilot. The power row is held at tt only, and the other corners (25.17 mW at slow, 17.15 mW at slow_cold, 28.29 mW at fast) are printed for the record. The whole analog top draws 22.9 mA at tt with the comparator idle (states bench). The logic's own power is not in these figures yet. The output 1-dB point, a stretch row, now misses at every corner, and the cause was not analysed.

Rows not met or not built yet are listed with their reasons in signoff/pending, which CI prints. Own rows that are unmet there: the offset sigma at tap 0 and tap 7, the tap-7 offset mean at slow_cold, the detector settling at slow and slow_cold, and the tap spacing at slow_cold. The detector bench runs with gear integration, which reads the rectified output about 8% of dV0 low (design notes), so its absolute levels carry that error.

### Stage 1 drawn

Stage 1 is laid out by one Magic script (layout/stage1.tcl, `make layout`) from the kit's device generators: 62 unit common-gate devices with the load and dump devices of each pair interleaved and the binary bits common-centroid, a dummy at each end, and one cascode bus shared by every common-gate source and the drains of the gain device. `signoff run signoff/stage1.toml`, in the same clean-clone `.ci/run`, reads it clean in the kit's KLayout DRC, matched in netgen LVS, and extracted with capacitance only:

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Coarse range at 19 GHz, code 31 minus code 0, extracted (stage1_range) | at least 15.5 dB | 18.48 | 18.41 | 18.45 | 18.46 |

![Stage 1 layout](doc/stage1_layout.png)

The picture is made by `make layout-picture` (layout/plot_layout.py). Its output carries 52 fF of wiring, which detuned Ld1, so Ld1 is now 0.45 nH and the bit-3 and bit-4 trims are smaller. With the extracted stage 1 in every whole-circuit bench (configuration of commit fffafda, `signoff sim signoff/omesteer.toml BENCH` at each corner), the rows below were met:

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Raw gain range at 19 GHz (states) | at least 16.5 dB | 21.56 | 21.51 | 21.63 | 21.51 |
| Highest calibrated gain, top target 4 dB below the highest state (states) | at least 4 dB | 7.44 | 4.89 | 6.53 | 8.80 |
| RMS phase of the 32 selected states, worst placement (states) | at most 8 degrees | 5.43 | 6.00 | 6.77 | 5.24 |
| Worst input reflection (states) | at most -7 dB | -12.46 | -11.74 | -13.03 | -13.03 |
| RMS step error over the band (states, own) | at most 0.22 dB | 0.112 | 0.132 | 0.172 | 0.124 |
| Least mu, 124 states (stab) | at least 1 | 1.099 | 1.128 | 1.138 | 1.078 |
| Sidebands of the supply tone (supply) | at most -35 dBc |  | -41.22 | -38.43 |  |
| Noise figure at maximum gain (noise, stretch) | at most 8 dB | 5.25 | 6.87 | 4.78 | 4.09 |

The extraction has one device a finger (244 against the schematic's 54), and with it a stretch of the whole circuit under the pilot cost 2.5 times as much, which would take cal_tap past its time limit. The sign-off configuration therefore still simulates the stage-1 schematic, which lacks the 19 fF from the cascode node to the output inside the drawn array. The design notes give the figures, and the item is open in signoff/pending.

## Simulation cost

CPU (user) time of each bench at one corner with one ngspice thread, from `/usr/bin/time` around `signoff sim` on this machine (Intel Xeon at 2.0 GHz, 8 cores), taken while other runs shared the machine, so each figure may read up to a quarter high:

| Bench | CPU time at one corner | Runs in one `signoff run` | Note |
|---|---|---|---|
| cal_tap | 48 min (tt) | 4 | CPU time of its ngspice process in the clean-clone run, eight runs at a time; 41.8 min with /usr/bin/time before the band and detector changes, which cost one more pilot raise, and 63.7 min before the bench drove its pins through resistors and solved with KLU |
| detector | 19 to 22 min | 4 | 19.3 min at tt with /usr/bin/time, about 22 for its ngspice process in the clean-clone run; 212 ns of the detector under a pilot at 2 ps steps |
| comparator | 1.5 min (tt) | 20 | ten mismatch samples at tt and at slow_cold |
| compress | 4.5 min (tt) | 4 | 15 input levels of 1.5 ns each |
| supply | 4.8 min (slow_cold) | 2 | 25 ns at 2 ps steps |
| states | 2.7 min (tt) | 4 | 1024 states, 36 frequencies each |
| stab | 34 s (tt) | 4 | 124 states |
| startup | 17 s (tt) | 4 | |
| noise | 2 s (tt) | 4 | |
| stage1 configuration | 59 s | 1 | DRC, LVS, extraction and stage1_range at four corners (`signoff run signoff/stage1.toml`) |

One whole `signoff run signoff/omesteer.toml` therefore adds up to about 330 CPU minutes on this machine (the two clean-clone `.ci/run` runs of this change took 334 and 352 CPU minutes, and 56 and 55 minutes of wall time on 8 cores), over the 200 that the project allows itself so that a 2-core machine finishes CI inside two hours. cal_tap (about 190 of them), the detector bench (about 80) and the comparator samples (about 29) carry most of it. The item is open in signoff/pending. The calibration bench already dropped a third of its time: its code and tap pins are driven through 2 kohm instead of kit buffers, and it solves with KLU. Its integration is not loosened to save more, because the design notes show that looser settings read the detector several percent low.

## Set-up

You need the tools of this machine: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13, Magic, Python 3 with numpy, pytest and the klayout module, GNU make, and `signoff`, the sign-off command that the project needs. Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in signoff/pending.

Run the main job, the whole circuit calibrating one tap at typical (about 48 CPU minutes):

    make calibrate

Run the tests (measurement scripts, the layout's resistor marker and the Icarus testbench of the calibration logic):

    make test

`make sim BENCH=states CORNER=tt` runs one bench at one corner. `make signoff` runs the whole sign-off of the circuit, which CI runs on every configuration in signoff/ (omesteer and stage1). `make layout` draws stage 1, and `make layout-drc`, `layout-lvs` and `layout-extract` check it. The design-review runs are `make review-ladder`, `review-comparator`, `review-detector`, `review-steps`, `review-phase`, `review-compress` and `review-integration`. Two long runs stay outside CI: `make review-crossed` runs each block's shortest bench at the crossed corners, and `make mismatch` runs cal_tap at tt with three fixed mismatch seeds.
