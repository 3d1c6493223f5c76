* Calibration reference ladder
.subckt ref_ladder top lref tap s0 s1 s2 s3 s4 s5 s6 s7 vdd vss

* string from the replica output, lref enters below tap 0
xrs6 top n6 vss rppd w=2u l=3.849u  $ 532.4 ohm, 0.122 RL of 4.36 kohm with the replica output resistance
xrs5 n6 n5 vss rppd w=2u l=4.351u  $ 597.3 ohm
xrs4 n5 n4 vss rppd w=2u l=4.915u  $ 670.2 ohm
xrs3 n4 n3 vss rppd w=2u l=5.548u  $ 752.0 ohm
xrs2 n3 n2 vss rppd w=2u l=6.258u  $ 843.7 ohm
xrs1 n2 n1 vss rppd w=2u l=7.055u  $ 946.7 ohm
xrs0 n1 n0 vss rppd w=2u l=7.949u  $ 1062.2 ohm, tap 0 is 1.239 RL from the top

* Feed lref through a common-gate pMOS. It keeps the reference pin and whatever hangs
* on it off tap 0, so tap 0 recovers from kickback like every other tap.
xmcl n0 vss lref vdd sg13_lv_pmos w=1u l=0.5u  $ small drain, so n0 loads the tap no more than the other string nodes
cw_lref lref vss 5f  $ wire load estimate

* pads so that every tap sees 1.239 RL to the top, as the detector output does
xrp7 top p7 vss rppd w=2u l=41.552u  $ 5405 ohm
xrp6 n6 p6 vss rppd w=2u l=37.432u  $ 4872 ohm
xrp5 n5 p5 vss rppd w=2u l=32.810u  $ 4275 ohm
xrp4 n4 p4 vss rppd w=2u l=27.624u  $ 3605 ohm
xrp3 n3 p3 vss rppd w=2u l=21.804u  $ 2853 ohm
xrp2 n2 p2 vss rppd w=2u l=15.275u  $ 2009 ohm
xrp1 n1 p1 vss rppd w=2u l=7.949u  $ 1062 ohm

* one-hot tap switches, the taps sit below 0.5 V
xm7 p7 s7 tap vss sg13_lv_nmos w=2u l=0.13u  $ about 630 ohm on at the tap level, no DC flows
xm6 p6 s6 tap vss sg13_lv_nmos w=2u l=0.13u
xm5 p5 s5 tap vss sg13_lv_nmos w=2u l=0.13u
xm4 p4 s4 tap vss sg13_lv_nmos w=2u l=0.13u
xm3 p3 s3 tap vss sg13_lv_nmos w=2u l=0.13u
xm2 p2 s2 tap vss sg13_lv_nmos w=2u l=0.13u
xm1 p1 s1 tap vss sg13_lv_nmos w=2u l=0.13u
xm0 n0 s0 tap vss sg13_lv_nmos w=2u l=0.13u

* comparator-side filter, equal to the detector output
xc2 tap vss cap_cmim w=11.5u l=11.5u  $ 200 fF
cw_tap tap vss 5f  $ wire load estimate
.ends ref_ladder
