omesteer stage1_range: coarse stage alone, gain at code 31 against code 0 at 19 GHz
.include ../spice/ind_q10.spice
.include ../spice/bias_cgm.spice
.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include ../spice/out_buffer.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm

* 50 ohm source
vin rf_src 0 dc 0 ac 1
rin rf_src rf_in 50

* input match as in the analog top
xcin rf_in lg_in cap_cmim w=26u l=26u
xlg lg_in gate1 ind_q10 l=0.55n
xls1 src1 0 ind_q10 l=0.16n
cw_gate1 gate1 0 10f

* stage 1 with its tank, codes set below
vc1_0 code1_0 0 dc 0
vc1_1 code1_1 0 dc 0
vc1_2 code1_2 0 dc 0
vc1_3 code1_3 0 dc 0
vc1_4 code1_4 0 dc 0
xs1 gate1 src1 drain1 vdd vb1 vcas code1_0 code1_1 code1_2 code1_3 code1_4 vdd 0 stage1
xld1 vdd drain1 ind_q10 l=0.55n
cw_drain1 drain1 0 15f

* stage 2 at code 31 with its own tank and the output buffer into 50 ohm
xs2 drain1 drain2 vdd vb2 vcas vdd vdd vdd vdd vdd vdd 0 stage2
xld2 vdd drain2 ind_q10 l=0.32n
xrd2 vdd drain2 0 rppd w=1u l=0.96u
cw_drain2 drain2 0 15f
xbuf drain2 rf_out vbsf vdd 0 out_buffer
rload rf_out 0 50

.control
set num_threads=1

* read the logic high level of this corner
op
let vhigh = v(vdd)
set vh = "$&vhigh"

* gain to drain1 at code 31
alter vc1_0 dc = $vh
alter vc1_1 dc = $vh
alter vc1_2 dc = $vh
alter vc1_3 dc = $vh
alter vc1_4 dc = $vh
ac lin 1 19e9 19e9
let gain = db(v(drain1))
let phase = 180 / pi * cph(v(drain1))
set gain_high = "$&gain"
echo "gain_31_db = $gain_high"
echo "phase_31_deg = $&phase"
destroy

* and at code 0
alter vc1_0 dc = 0
alter vc1_1 dc = 0
alter vc1_2 dc = 0
alter vc1_3 dc = 0
alter vc1_4 dc = 0
ac lin 1 19e9 19e9
let gain = db(v(drain1))
let phase = 180 / pi * cph(v(drain1))
echo "gain_0_db = $&gain"
echo "phase_0_deg = $&phase"
let range = $gain_high - gain
echo "range_db = $&range"
.endc
.end
