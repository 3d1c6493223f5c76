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

* stage 1 with its tank, codes set below
vc1_0 code1_0 0 dc 0
vc1_1 code1_1 0 dc 0
vc1_2 code1_2 0 dc 0
vc1_3 code1_3 0 dc 0
vc1_4 code1_4 0 dc 0
xs1 gate1 src1 drain1 vdd vb1 vcas code1_0 code1_1 code1_2 code1_3 code1_4 vdd 0 stage1
xld1 vdd drain1 ind_q10 l=0.41n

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

* gain and phase at drain1 for every code, from 31 down
set code_list = ( 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 )
foreach code $code_list
  alter vc1_0 dc = $vh * ($code % 2)
  alter vc1_1 dc = $vh * (floor($code / 2) % 2)
  alter vc1_2 dc = $vh * (floor($code / 4) % 2)
  alter vc1_3 dc = $vh * (floor($code / 8) % 2)
  alter vc1_4 dc = $vh * (floor($code / 16) % 2)
  ac lin 1 19e9 19e9
  let gain = db(v(drain1))
  let phase = 180 / pi * cph(v(drain1))
  echo "code $code: gain $&gain dB, phase $&phase deg"
  if $code = 31
    set gain_high = "$&gain"
    set phase_high = "$&phase"
  end
  if $code = 0
    set gain_low = "$&gain"
    set phase_low = "$&phase"
  end
  destroy
end

* figures
echo "gain_31_db = $gain_high"
echo "gain_0_db = $gain_low"
let turn = $phase_high - $phase_low
echo "phase_turn_deg = $&turn"
let range = $gain_high - $gain_low
echo "range_db = $&range"
.endc
.end
