* Calibration reference ladder
.subckt ref_ladder top lref tap s0 s1 s2 s3 s4 s5 s6 s7 vdd vss

* string from the replica output, lref enters below tap 0
xrs6 top n6 vss rppd w=2u l=3.961u  $ 546.9 ohm, 0.122 RL of 4.48 kohm with the replica output resistance
xrs5 n6 n5 vss rppd w=2u l=4.477u  $ 613.6 ohm
xrs4 n5 n4 vss rppd w=2u l=5.057u  $ 688.5 ohm
xrs3 n4 n3 vss rppd w=2u l=5.707u  $ 772.5 ohm
xrs2 n3 n2 vss rppd w=2u l=6.436u  $ 866.7 ohm
xrs1 n2 n1 vss rppd w=2u l=7.255u  $ 972.5 ohm
xrs0 n1 n0 vss rppd w=2u l=8.173u  $ 1091.2 ohm, tap 0 is 1.239 RL from the top

* Feed lref through a common-gate pMOS. It keeps the reference pin and whatever hangs
* on it off tap 0, so tap 0 recovers from kickback like every other tap.
xmcl n0 vss lref vdd sg13_lv_pmos w=1u l=0.5u  $ small drain, so n0 loads the tap no more than the other string nodes
cw_lref lref vss 5f  $ wire load estimate

* pads so that every tap sees 1.239 RL to the top, as the detector output does
xrp7 top p7 vss rppd w=2u l=42.694u  $ 5553 ohm
xrp6 n6 p6 vss rppd w=2u l=38.461u  $ 5005 ohm
xrp5 n5 p5 vss rppd w=2u l=33.713u  $ 4392 ohm
xrp4 n4 p4 vss rppd w=2u l=28.386u  $ 3703 ohm
xrp3 n3 p3 vss rppd w=2u l=22.407u  $ 2931 ohm
xrp2 n2 p2 vss rppd w=2u l=15.699u  $ 2064 ohm
xrp1 n1 p1 vss rppd w=2u l=8.173u  $ 1091 ohm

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
xc2 tap vss cap_cmim w=5.1u l=5.1u  $ 40 fF
cw_tap tap vss 5f  $ wire load estimate
.ends ref_ladder
