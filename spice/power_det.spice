* Square-law power detector
.subckt power_det in ld det rep vbdrv vbdet vdd vss

* driver input coupling and gate bias
xcin in gd cap_cmim w=24u l=24u  $ 0.86 pF, 6x the driver gate, so the gate takes 86% of rf_out
xrgf vbdrv gdb vss rppd w=0.5u l=10u  $ 5.2 kohm into the hold MIM
xcgb gdb vss cap_cmim w=20u l=20u  $ 600 fF
xrg gdb gd vss rppd w=0.5u l=40u  $ 21 kohm, keeps the 50 ohm output unloaded
cw_in in vss 5f  $ wire load estimate

* cascoded driver into Ldet
xmd1 nc gd vss vss sg13_lv_nmos w=64u l=0.13u ng=8  $ 3.7 mA at tt, about 58 uA/um, out of triode at slow (vdsat 0.26 V, nc 0.30 V); 16 fingers cost 0.3 dB in junction capacitance
xmd2 ld vdd nc vss sg13_lv_nmos w=40u l=0.13u ng=10  $ narrower than the driver, so Ldet stays tuned at 1.1 nH
cw_ld ld vss 10f  $ wire load estimate

* Filter the gate bias of the detector and of the replica separately, each fed from vbdet
* through its own resistor, so that no RF from the detector gate reaches a diode or the replica.
xrbdf vbdet vbd vss rppd w=0.5u l=10u  $ 5.2 kohm
xcbd vbd vdd cap_cmim w=36u l=36u  $ 2 pF, takes the charge that the gate returns after a pilot step, so the bias hardly moves
xrbrf vbdet vbr vss rppd w=0.5u l=10u  $ 5.2 kohm, equal to the detector side
xcbr vbr vdd cap_cmim w=36u l=36u  $ 2 pF, equal to the detector side

* Lift both pair gates about 24 mV above vbdet. The quiet current halves, and with it the
* quiet imbalance, while the rectified current at the taps hardly moves.
xrtd vdd vbd vss rppd w=0.5u l=154u  $ 80 kohm, a divider with the 5.2 kohm feed
xrtr vdd vbr vss rppd w=0.5u l=154u  $ equal to the detector side

* detector gate, RF from the driver
xcc ld gdet cap_cmim w=14u l=14u  $ 290 fF, 14x the pair gate
xrbd vbd gdet vss rppd w=0.5u l=9.64u  $ 5 kohm, returns the gate to its bias in about 2 ns; 3.5 kohm cost 0.5 dB of drive

* replica gate, quiet, same network
xcr vdd grep cap_cmim w=14u l=14u  $ matches the detector gate network
xrbr vbr grep vss rppd w=0.5u l=9.64u  $ matches the detector gate resistor

* Detector and replica devices, split to average the channel-length mismatch. The quiet
* current is kept low because the quiet imbalance scales with it and the rectified current
* at the taps hardly does.
xpd1 dd gdet vdd vdd sg13_lv_pmos w=2.5u l=0.13u rfmode=1  $ 20 um total, 10 uA quiet, L = 0.13u keeps the gate loss low at 19 GHz
xpd2 dd gdet vdd vdd sg13_lv_pmos w=2.5u l=0.13u rfmode=1
xpd3 dd gdet vdd vdd sg13_lv_pmos w=2.5u l=0.13u rfmode=1
xpd4 dd gdet vdd vdd sg13_lv_pmos w=2.5u l=0.13u rfmode=1
xpd5 dd gdet vdd vdd sg13_lv_pmos w=2.5u l=0.13u rfmode=1
xpd6 dd gdet vdd vdd sg13_lv_pmos w=2.5u l=0.13u rfmode=1
xpd7 dd gdet vdd vdd sg13_lv_pmos w=2.5u l=0.13u rfmode=1
xpd8 dd gdet vdd vdd sg13_lv_pmos w=2.5u l=0.13u rfmode=1
xpr1 rep grep vdd vdd sg13_lv_pmos w=2.5u l=0.13u  $ quasi-static, its gate carries no RF and the DC is the same
xpr2 rep grep vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xpr3 rep grep vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xpr4 rep grep vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xpr5 rep grep vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xpr6 rep grep vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xpr7 rep grep vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xpr8 rep grep vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* loads RL and first filter pole
xrld dd vss vss rppd w=2u l=37.6u  $ RL, 4.9 kohm
xrlr rep vss vss rppd w=2u l=37.6u  $ RL of the replica, carries lref too
xc1d dd vss cap_cmim w=8.2u l=8.2u  $ 100 fF
xc1r rep vss cap_cmim w=8.2u l=8.2u  $ 100 fF

* second pole, matched to the tap path of the ladder
xr2 dd dm vss rppd w=2u l=42.694u  $ 1.239 RL, equal to every tap path of the ladder
xmsw dm vdd det vss sg13_lv_nmos w=2u l=0.13u  $ always on, copies the tap switch
xc2 det vss cap_cmim w=5.1u l=5.1u  $ 40 fF, behind the comparator preamplifier det settles to 0.6% of dV0 in 8 ns
cw_det det vss 5f  $ wire load estimate
.ends power_det
