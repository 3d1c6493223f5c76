* Stage 1 coarse steering stage
.subckt stage1 in src out dump vb vcas d0 d1 d2 d3 d4 vdd vss

* gate bias
xrb vb in vss rppd w=1u l=40u  $ 10 kohm, far above the 50 ohm match

* gain device
xm1 casc in src vss sg13_lv_nmos w=72u l=0.13u ng=36  $ 5.5 mA, 76 uA/um with its drain at 0.23 V (mirror of vb1)

* main cascode, always on to the load
xmm out vcas casc vss sg13_lv_nmos w=15.5u l=0.13u ng=8  $ Wmain = 31 Wunit / 8, see below
xcm vcas vss cap_cmim w=12u l=12u  $ 216 fF, 10 x its gate

* Steering pairs of 1 to 16 Wunit. The on-width is 9 Wmain, not 6, so that code 1 keeps
* range at the lowest targets and leans less on stage 2, whose steps move over the band.
xl0 out gl0 casc vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 1 Wunit, 40 uA/um keeps the cascode node near 0.23 V
xd0 dump gd0 casc vss sg13_lv_nmos w=4u l=0.13u ng=2
xl1 out gl1 casc vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 2 Wunit
xd1 dump gd1 casc vss sg13_lv_nmos w=8u l=0.13u ng=4
xl2 out gl2 casc vss sg13_lv_nmos w=16u l=0.13u ng=8  $ 4 Wunit
xd2 dump gd2 casc vss sg13_lv_nmos w=16u l=0.13u ng=8
xl3 out gl3 casc vss sg13_lv_nmos w=32u l=0.13u ng=16  $ 8 Wunit
xd3 dump gd3 casc vss sg13_lv_nmos w=32u l=0.13u ng=16
xl4 out gl4 casc vss sg13_lv_nmos w=64u l=0.13u ng=32  $ 16 Wunit
xd4 dump gd4 casc vss sg13_lv_nmos w=64u l=0.13u ng=32

* gate bypass
xcl0 gl0 vss cap_cmim w=6u l=6u  $ 54 fF, 10 x its gate
xcd0 gd0 vss cap_cmim w=6u l=6u
xcl1 gl1 vss cap_cmim w=8.5u l=8.5u  $ 108 fF, 10 x its gate
xcd1 gd1 vss cap_cmim w=8.5u l=8.5u
xcl2 gl2 vss cap_cmim w=12u l=12u  $ 216 fF, 10 x its gate
xcd2 gd2 vss cap_cmim w=12u l=12u
xcl3 gl3 vss cap_cmim w=17u l=17u  $ 434 fF, 10 x its gate
xcd3 gd3 vss cap_cmim w=17u l=17u
xcl4 gl4 vss cap_cmim w=24u l=24u  $ 864 fF, 10 x its gate
xcd4 gd4 vss cap_cmim w=24u l=24u

* Output admittance trim of every pair. Each branch is switched in while its pair dumps,
* standing in for the on device's drain admittance at the load, so the load tank neither
* detunes nor loses Q with the code.
xct3 out trim3 cap_cmim w=2u l=2u  $ 6 fF, the smallest MIM
xst3 trim3 gd3 vss vss sg13_lv_nmos w=2.18u l=0.13u  $ on resistance sets the branch loss
xct4 out trim4 cap_cmim w=2.1u l=2.1u  $ 6.9 fF, sized on the extraction with Ld1 at 0.41 nH for the flattest steps over the band
xst4 trim4 gd4 vss vss sg13_lv_nmos w=2.1u l=0.13u  $ scaled with its MIM

* Bits 0 to 2 would need MIMs below the 2 um minimum. Their branches use the smallest MIM
* behind a long, narrow switch, so that each is mostly the conductance its on device adds.
xct2 out trim2 cap_cmim w=2u l=2u  $ 6 fF, the smallest MIM
xst2 trim2 gd2 vss vss sg13_lv_nmos w=0.15u l=0.14u  $ on resistance sets the branch loss
xct1 out trim1 cap_cmim w=2u l=2u
xst1 trim1 gd1 vss vss sg13_lv_nmos w=0.15u l=0.28u  $ half the conductance of bit 2
xct0 out trim0 cap_cmim w=2u l=2u
xst0 trim0 gd0 vss vss sg13_lv_nmos w=0.15u l=0.56u  $ a quarter

* code drivers on the vcas rail, dump gate first
xpd0 gd0 d0 vcas vcas sg13_lv_pmos w=1u l=0.13u  $ 1 um per 54 fF of gate MIM, settles to 1% in 3 ns at slow_cold
xnd0 gd0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl0 gl0 gd0 vcas vcas sg13_lv_pmos w=1u l=0.13u
xnl0 gl0 gd0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd1 gd1 d1 vcas vcas sg13_lv_pmos w=2u l=0.13u
xnd1 gd1 d1 vss vss sg13_lv_nmos w=1u l=0.13u
xpl1 gl1 gd1 vcas vcas sg13_lv_pmos w=2u l=0.13u
xnl1 gl1 gd1 vss vss sg13_lv_nmos w=1u l=0.13u
xpd2 gd2 d2 vcas vcas sg13_lv_pmos w=4u l=0.13u
xnd2 gd2 d2 vss vss sg13_lv_nmos w=2u l=0.13u
xpl2 gl2 gd2 vcas vcas sg13_lv_pmos w=4u l=0.13u
xnl2 gl2 gd2 vss vss sg13_lv_nmos w=2u l=0.13u
xpd3 gd3 d3 vcas vcas sg13_lv_pmos w=8u l=0.13u
xnd3 gd3 d3 vss vss sg13_lv_nmos w=4u l=0.13u
xpl3 gl3 gd3 vcas vcas sg13_lv_pmos w=8u l=0.13u
xnl3 gl3 gd3 vss vss sg13_lv_nmos w=4u l=0.13u
xpd4 gd4 d4 vcas vcas sg13_lv_pmos w=16u l=0.13u
xnd4 gd4 d4 vss vss sg13_lv_nmos w=8u l=0.13u
xpl4 gl4 gd4 vcas vcas sg13_lv_pmos w=16u l=0.13u
xnl4 gl4 gd4 vss vss sg13_lv_nmos w=8u l=0.13u
.ends stage1
