* Comparator preamplifier
.subckt cmp_preamp inp inn outp outn vdd vss

* The StrongARM draws and returns tens of fC at every edge. Behind this stage its kick lands
* on the preamplifier outputs, not on det and tap, so their filters can be small and fast.
* The outputs are inverted: outp falls when inp rises.

* tail from the supply, no bias line to carry the kick elsewhere
xrt vdd tail vss rppd w=2u l=42u  $ 5.5 kohm, about 100 uA with the inputs near 0.2 V

* pMOS input pair, the inputs sit between 0 and 0.5 V. The kit draws channel length once a
* device, so each side is four devices that average their draws.
xm1a d1 inp tail vdd sg13_lv_pmos w=3.5u l=0.25u  $ 3.5 um2 a side; twice the area coupled det's steps onto tap through the tail
xm1b d1 inp tail vdd sg13_lv_pmos w=3.5u l=0.25u
xm1c d1 inp tail vdd sg13_lv_pmos w=3.5u l=0.25u
xm1d d1 inp tail vdd sg13_lv_pmos w=3.5u l=0.25u
xm2a d2 inn tail vdd sg13_lv_pmos w=3.5u l=0.25u
xm2b d2 inn tail vdd sg13_lv_pmos w=3.5u l=0.25u
xm2c d2 inn tail vdd sg13_lv_pmos w=3.5u l=0.25u
xm2d d2 inn tail vdd sg13_lv_pmos w=3.5u l=0.25u

* cascodes with their gates on vss keep the outputs' kick off the input gates
xc1 outp vss d1 vdd sg13_lv_pmos w=14u l=0.13u ng=2
xc2 outn vss d2 vdd sg13_lv_pmos w=14u l=0.13u ng=2

* loads, a pole near 0.6 ns with the StrongARM input
xrl1 outp vss vss rppd w=2u l=45u  $ 6 kohm, outputs near 0.3 V, gain about 6; 4 kohm left the StrongARM 0.2% of dV0 more sigma
xrl2 outn vss vss rppd w=2u l=45u
.ends cmp_preamp
