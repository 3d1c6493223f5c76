* Stage 2 fine steering stage
.subckt stage2 in out dump vb vcas d0 d1 d2 d3 d4 vdd vss

* input coupling and gate bias
xcin in gate cap_cmim w=20u l=20u  $ 600 fF, 7 x the gate, 1.2 dB of divider loss
xrb vb gate vss rppd w=1u l=12u  $ 3.1 kohm: with the input MIM a 86 MHz high-pass, so a 50 MHz supply tone on drain1 reaches the gate at half strength

* gain device
xm1 casc gate vss vss sg13_lv_nmos w=62u l=0.13u ng=32  $ 5.0 mA, 81 uA/um with its drain at 0.23 V (mirror of vb2)
cw_casc casc vss 8f  $ wire load estimate

* main cascode, always on to the load
xmm out vcas casc vss sg13_lv_nmos w=108u l=0.13u ng=52  $ Wmain = 31 Wunit / 0.42, about 3.5 dB of range
xcm vcas vss cap_cmim w=36u l=36u  $ 2 pF, 14 x its gate

* Steering pairs of 1 to 16 Wunit. The CG devices add up to 198 um, which holds the
* cascode node near 0.23 V.
xl0 out gl0 casc vss sg13_lv_nmos w=1.46u l=0.13u ng=1  $ 1 Wunit, steps of 0.1 dB keep the quantization small
xd0 dump gd0 casc vss sg13_lv_nmos w=1.46u l=0.13u ng=1
xl1 out gl1 casc vss sg13_lv_nmos w=2.92u l=0.13u ng=1  $ 2 Wunit
xd1 dump gd1 casc vss sg13_lv_nmos w=2.92u l=0.13u ng=1
xl2 out gl2 casc vss sg13_lv_nmos w=5.84u l=0.13u ng=2  $ 4 Wunit
xd2 dump gd2 casc vss sg13_lv_nmos w=5.84u l=0.13u ng=2
xl3 out gl3 casc vss sg13_lv_nmos w=9u l=0.13u ng=4  $ 6.2 Wunit, its trim's loss while it dumps makes up 8 at 19 GHz
xd3 dump gd3 casc vss sg13_lv_nmos w=9u l=0.13u ng=4
xl4 out gl4 casc vss sg13_lv_nmos w=23.36u l=0.13u ng=8  $ 16 Wunit
xd4 dump gd4 casc vss sg13_lv_nmos w=23.36u l=0.13u ng=8

* gate bypass
xcl0 gl0 vss cap_cmim w=4u l=4u  $ 24 fF, 13 x its gate
xcd0 gd0 vss cap_cmim w=4u l=4u
xcl1 gl1 vss cap_cmim w=5.7u l=5.7u  $ 49 fF, 13 x its gate
xcd1 gd1 vss cap_cmim w=5.7u l=5.7u
xcl2 gl2 vss cap_cmim w=8u l=8u  $ 96 fF, 13 x its gate
xcd2 gd2 vss cap_cmim w=8u l=8u
xcl3 gl3 vss cap_cmim w=10u l=10u  $ 150 fF, 13 x its gate
xcd3 gd3 vss cap_cmim w=10u l=10u
xcl4 gl4 vss cap_cmim w=16u l=16u  $ 384 fF, 13 x its gate
xcd4 gd4 vss cap_cmim w=16u l=16u

* Output admittance trim of the two largest pairs, switched in while the pair dumps.
* The narrow switches make each branch mostly a conductance, which is what the on
* device adds at the load. Wider switches leave mostly the MIM and tilt the steps
* over the band.
xct3 out trim3 cap_cmim w=2u l=2u  $ 6 fF, the smallest MIM
xst3 trim3 gd3 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ on resistance sets the branch loss
xct4 out trim4 cap_cmim w=2u l=2u
xst4 trim4 gd4 vss vss sg13_lv_nmos w=3u l=0.13u

* code drivers on the vcas rail, dump gate first
xpd0 gd0 d0 vcas vcas sg13_lv_pmos w=1u l=0.13u  $ 1 um per 50 fF of gate MIM or less, settles to 1% in 4 ns at slow_cold
xnd0 gd0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl0 gl0 gd0 vcas vcas sg13_lv_pmos w=1u l=0.13u
xnl0 gl0 gd0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd1 gd1 d1 vcas vcas sg13_lv_pmos w=1u l=0.13u
xnd1 gd1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl1 gl1 gd1 vcas vcas sg13_lv_pmos w=1u l=0.13u
xnl1 gl1 gd1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd2 gd2 d2 vcas vcas sg13_lv_pmos w=2u l=0.13u
xnd2 gd2 d2 vss vss sg13_lv_nmos w=1u l=0.13u
xpl2 gl2 gd2 vcas vcas sg13_lv_pmos w=2u l=0.13u
xnl2 gl2 gd2 vss vss sg13_lv_nmos w=1u l=0.13u
xpd3 gd3 d3 vcas vcas sg13_lv_pmos w=4u l=0.13u
xnd3 gd3 d3 vss vss sg13_lv_nmos w=2u l=0.13u
xpl3 gl3 gd3 vcas vcas sg13_lv_pmos w=4u l=0.13u
xnl3 gl3 gd3 vss vss sg13_lv_nmos w=2u l=0.13u
xpd4 gd4 d4 vcas vcas sg13_lv_pmos w=8u l=0.13u
xnd4 gd4 d4 vss vss sg13_lv_nmos w=4u l=0.13u
xpl4 gl4 gd4 vcas vcas sg13_lv_pmos w=8u l=0.13u
xnl4 gl4 gd4 vss vss sg13_lv_nmos w=4u l=0.13u
.ends stage2
