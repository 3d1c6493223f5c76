* omesteer analog top
.include ind_q10.spice
.include bias_cgm.spice
.include stage1.spice
.include stage2.spice
.include out_buffer.spice
.include power_det.spice
.include ref_ladder.spice
.include cmp_preamp.spice
.include strongarm.spice

.subckt vga_top rf_in rf_out code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 clk lref above vdd vss

* bias
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd vss bias_cgm

* input match
xcin rf_in lg_in cap_cmim w=26u l=26u  $ 1 pF, 8 ohm at 19 GHz
xlg lg_in gate1 ind_q10 l=0.55n  $ tunes out the gate capacitance over the band
xls1 src1 vss ind_q10 l=0.16n  $ sets the real part near 40 ohm, S11 below -11 dB

* Stage 1, dump to the supply. gate1 and drain1 get no wire estimate, because the
* extraction of the drawn stage carries their wiring.
xs1 gate1 src1 drain1 vdd vb1 vcas code1_0 code1_1 code1_2 code1_3 code1_4 vdd vss stage1
xld1 vdd drain1 ind_q10 l=0.41n  $ tuned below the band, where the steps change least over it, and near enough for G(31,31) at slow

* stage 2, dump to the supply
xs2 drain1 drain2 vdd vb2 vcas code2_0 code2_1 code2_2 code2_3 code2_4 vdd vss stage2
xld2 vdd drain2 ind_q10 l=0.32n  $ tuned near 20 GHz, which flattens the response over the band
xrd2 vdd drain2 vss rppd w=1u l=0.96u  $ 320 ohm, lowers the tank Q so that the trims hold the steps over the band
cw_drain2 drain2 vss 15f  $ wire load estimate

* output buffer
xbuf drain2 rf_out vbsf vdd vss out_buffer
cw_out rf_out vss 20f  $ wire load estimate

* calibration path
xdet rf_out ldet det rep vbdrv vbdet vdd vss power_det
xldet vdd ldet ind_q10 l=1.1n  $ detector driver load, the value its block run uses
xlad rep lref tap tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 vdd vss ref_ladder
xpre det tap pdet ptap vdd vss cmp_preamp  $ inverts, so the StrongARM takes its outputs crossed
xcmp ptap pdet clk above vdd vss strongarm

* supply decoupling
xcdec1 vdd vss cap_cmim w=60u l=60u  $ 5.4 pF
xcdec2 vdd vss cap_cmim w=60u l=60u  $ 5.4 pF
.ends vga_top
