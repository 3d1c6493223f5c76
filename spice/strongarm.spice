* StrongARM comparator with SR latch
.subckt strongarm inp inn clk above vdd vss

* local clock inverse, evaluation on clk high
xmc1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xmc2 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* pMOS input pair, the inputs sit between 0 and 0.5 V. The kit draws channel length once a
* device, so each side is four devices that average their draws. Two fingers each keep the
* drain area of x1 and x2.
xmt tail clkb vdd vdd sg13_lv_pmos w=5u l=0.13u  $ holds the pair near threshold for gain ahead of the latch, 3 um kept a decision at slow
xm1a x1 inp tail vdd sg13_lv_pmos w=8u l=0.5u ng=2  $ 16 um2 a side, 0.8 mV sigma for the pair, l = 1 um gave 8 mV of hysteresis
xm1b x1 inp tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xm1c x1 inp tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xm1d x1 inp tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xm2a x2 inn tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xm2b x2 inn tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xm2c x2 inn tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xm2d x2 inn tail vdd sg13_lv_pmos w=8u l=0.5u ng=2

* regenerative latch
xm3 o1 o2 x1 vdd sg13_lv_pmos w=16u l=0.4u ng=4  $ 6.4 um2, divided by the pair gain at the input
xm4 o2 o1 x2 vdd sg13_lv_pmos w=16u l=0.4u ng=4
xm5 o1 o2 vss vss sg13_lv_nmos w=8u l=0.6u ng=2  $ 4.8 um2, the largest share of the offset at 2.4 um2
xm6 o2 o1 vss vss sg13_lv_nmos w=8u l=0.6u ng=2

* reset to ground while clk is low
xr1 o1 clkb vss vss sg13_lv_nmos w=1u l=0.13u
xr2 o2 clkb vss vss sg13_lv_nmos w=1u l=0.13u
xr3 x1 clkb vss vss sg13_lv_nmos w=1u l=0.13u
xr4 x2 clkb vss vss sg13_lv_nmos w=1u l=0.13u

* NOR latch holds the decision over the reset half, o2 rises when inp > inn
xn1a qp o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1b q qb qp vdd sg13_lv_pmos w=2u l=0.13u
xn1c q o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xn1d q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xn2a qm o2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2b qb q qm vdd sg13_lv_pmos w=2u l=0.13u
xn2c qb o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xn2d qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

* output inverters, the unused one balances the latch
xo1 above qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xo2 above qb vss vss sg13_lv_nmos w=1u l=0.13u
xo3 qd q vdd vdd sg13_lv_pmos w=2u l=0.13u
xo4 qd q vss vss sg13_lv_nmos w=1u l=0.13u
.ends strongarm
