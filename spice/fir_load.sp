* ==============================================================================
* fir_load.sp  tap followers and summing load of the FIR
* ==============================================================================
.subckt fir_load t0p t0n t1p t1n t2p t2n s0p s0n s1p s1n s2p s2n outp outn vbn vcas vcc gnd

* MOS junction areas are left to the kit model (as/ad at 0).

* tap followers, L1 to L2
xf0p  vcc   t0p   s0p   gnd  npn13G2 Nx=1                      ; 0.3 mA is well below peak fT for Nx=1
xf0n  vcc   t0n   s0n   gnd  npn13G2 Nx=1
xf1p  vcc   t1p   s1p   gnd  npn13G2 Nx=1
xf1n  vcc   t1n   s1n   gnd  npn13G2 Nx=1
xf2p  vcc   t2p   s2p   gnd  npn13G2 Nx=1
xf2n  vcc   t2n   s2n   gnd  npn13G2 Nx=1

* follower tails
* The emitters sit near 1.5 V, so every NMOS tail is shielded by an npn
* cascode on vcas.
xc0p  s0p   vcas  k0p   gnd  npn13G2 Nx=1
xc0n  s0n   vcas  k0n   gnd  npn13G2 Nx=1
xc1p  s1p   vcas  k1p   gnd  npn13G2 Nx=1
xc1n  s1n   vcas  k1n   gnd  npn13G2 Nx=1
xc2p  s2p   vcas  k2p   gnd  npn13G2 Nx=1
xc2n  s2n   vcas  k2n   gnd  npn13G2 Nx=1
xm0p  k0p   vbn   gnd   gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=3 ; 0.3 mA slews a VGA input within the 30 ps edge
xm0n  k0n   vbn   gnd   gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=3
xm1p  k1p   vbn   gnd   gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=3
xm1n  k1n   vbn   gnd   gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=3
xm2p  k2p   vbn   gnd   gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=3
xm2n  k2n   vbn   gnd   gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=3

* summing load
* The differential load is kept small, so the weight that the coupling needs
* falls in the middle of the DAC range. The common resistor carries all three
* VGA tails and sets the output level for the replica input.
xrcm  vcc   top   gnd   rppd w=12u l=1u                        ; 27 Ohm for 6 mA, output CM near vcc - 0.25 V
xrlp  top   outp  gnd   rppd w=10u l=0.9u                      ; 30 Ohm, tap gain 0.16 at full weight
xrln  top   outn  gnd   rppd w=10u l=0.9u
.ends fir_load
