* Constant-gm bias
.subckt bias_cgm vb1 vb2 vcas vbsf vbdrv vbdet vdd vss

* beta-multiplier core
xmn1 vn vn vss vss sg13_lv_nmos w=10u l=1u ng=2  $ 50 uA at moderate inversion, long channel for output resistance
xmn2 vp vn vs vss sg13_lv_nmos w=40u l=1u ng=8  $ K = 4 against xmn1
xrs vs vss vss rppd w=1u l=7.2u  $ sets gm of xmn1 to 2(1-1/sqrt K)/Rs
xmp1 vp vp vdd vdd sg13_lv_pmos w=20u l=1u ng=4  $ diode side of the mirror
xmp2 vn vp vdd vdd sg13_lv_pmos w=20u l=1u ng=4  $ matched to xmp1
xcp vp vdd cap_cmim w=10u l=10u  $ holds the loop quiet against supply steps

* start-up
xms1 vp sx vss vss sg13_lv_nmos w=1u l=0.5u  $ pulls the mirror on while vn is low
xms2 sx vss vdd vdd sg13_lv_pmos w=0.5u l=10u  $ weak pull-up, a few uA
xms3 sx vn vss vss sg13_lv_nmos w=4u l=0.5u  $ overrides xms2 once the core runs

* nMOS outputs, 100 uA into a 1 um diode each
xmpa vb1 vp vdd vdd sg13_lv_pmos w=40u l=1u ng=8  $ 2 x xmp1
xmda vb1 vb1 vss vss sg13_lv_nmos w=1u l=0.13u  $ 100 uA/um reference density
xcb1 vb1 vss cap_cmim w=42u l=42u  $ 2.6 pF, a pole near 25 MHz with the 2.3 kohm diode at slow_cold
xmpb vb2 vp vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmdb vb2 vb2 vss vss sg13_lv_nmos w=1u l=0.13u
xcb2 vb2 vss cap_cmim w=60u l=60u  $ 5.4 pF, also damps ripple fed back from drain1 through the stage-2 input MIM
xmpd vbdrv vp vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmdd vbdrv vbdrv vss vss sg13_lv_nmos w=2u l=0.13u  $ 50 uA/um, near the detector driver's density

* Filter the follower sink mirror at its pMOS gate. A MIM on vbsf itself grounds the sink
* gate at RF, which costs 0.15 dB of gain and turned the output port active near 21 GHz
* at fast (mu 0.945).
xrpf vp vpsf vss rppd w=1u l=15u  $ 3.9 kohm, short enough to keep start-up near 270 ns at slow
xcpf vpsf vdd cap_cmim w=42u l=42u  $ 2.6 pF, holds the source-gate voltage through a 50 MHz tone
xmpc vbsf vpsf vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmdc vbsf vbsf vss vss sg13_lv_nmos w=1u l=0.13u

* Detector pair gate bias below threshold. The pair gates pull DC under a strong pilot,
* and a wide diode keeps vbdet stiff so that this stays off the replica gate.
xmne vbdet vn vss vss sg13_lv_nmos w=8.5u l=1u ng=2  $ 42 uA, 0.85 x xmn1
xmde vbdet vbdet vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40  $ fingers of the pair width, the pair runs near 1 uA/um with its larger VSD

* Cascode rail. Two stacked diodes at 1 mA keep the rail near 70 ohm, because every code
* change moves up to 0.7 pC of CG gate-bypass charge through the drivers onto this rail.
* xmpf has a short channel to keep its gate small. It sits in triode at slow_cold, so half
* its gate charge goes to vcas, and a 1 um channel loaded vp enough that every mirror
* output followed a 50 MHz supply tone.
xmpf vcas vp vdd vdd sg13_lv_pmos w=230u l=0.5u ng=23  $ 0.96 mA at tt, as the 400/1 um device gave
xmdf vcas vcas vcas_d vss sg13_lv_nmos w=300u l=0.13u ng=60  $ 3.3 uA/um, the pair sits near 0.95 V at tt
xmdg vcas_d vcas_d vss vss sg13_lv_nmos w=300u l=0.13u ng=60
xcf1 vcas vss cap_cmim w=60u l=60u  $ 5.4 pF each, 21.6 pF in all: a bit-4 flip sags 35 mV
xcf2 vcas vss cap_cmim w=60u l=60u
xcf3 vcas vss cap_cmim w=60u l=60u
xcf4 vcas vss cap_cmim w=60u l=60u
.ends bias_cgm
