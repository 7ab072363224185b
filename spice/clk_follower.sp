* ==============================================================================
* clk_follower.sp  emitter followers shifting a CML clock to L2
* ==============================================================================
.subckt clk_follower inp inn outp outn vbn vcas vcc gnd

* followers
* Both comparator latches hang on these emitters: four clock bases and 15 fF
* of wire per side.
xqfp  vcc   inp   outp  gnd  npn13G2 Nx=1                      ; 0.8 mA, well below peak-fT density
xqfn  vcc   inn   outn  gnd  npn13G2 Nx=1

* tails
* The emitters sit near 1.45 V, above what an lv drain may see, so each tail
* has an npn cascode on vcas.
xqcp  outp  vcas  tp    gnd  npn13G2 Nx=1                      ; shields the NMOS drain
xqcn  outn  vcas  tn    gnd  npn13G2 Nx=1
xmtp  tp    vbn   gnd   gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=8 ; 0.8 mA sets a 12 ps fall into 40 fF
xmtn  tn    vbn   gnd   gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=8

cwp   outp  gnd 15f                                            ; wire estimate, 60 um to the slicer
cwn   outn  gnd 15f                                            ; wire estimate, 60 um to the slicer
.ends clk_follower
