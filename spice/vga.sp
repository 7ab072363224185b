* ==============================================================================
* vga.sp  Gilbert-cell weight, degenerated lower pair, current output
* ==============================================================================
.subckt vga inp inn ctlp ctln iop ion vbn vcas vcc gnd

* MOS junction areas are left to the kit model (as/ad at 0). vcas is not used,
* because the L2 inputs leave the tails without a cascode.

* lower pair
xq1   c1    inp   e1   gnd  npn13G2 Nx=2                      ; 1.2 mA at a third of peak-fT density
xq2   c2    inn   e2   gnd  npn13G2 Nx=2
xrs   e1    e2    gnd  rppd w=2u l=1.65u                       ; 250 Ohm keeps 0.6 Vppd within 1 dB

* tails
* The emitters sit near 0.55 V, so the drains stay above 0.3 V at the bottom
* of a 0.6 Vppd swing.
xmt1  e1    vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=12 ; 1.2 mA
xmt2  e2    vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=12

* quad bleed
* A quarter of the tail current enters the quad emitters from vcc, so the
* summing load carries less DC for the same lower-pair linearity. The quad
* still carries more than the peak signal current at 0.6 Vppd.
xrb1  vcc   c1    gnd  rppd w=1u l=14u                         ; 3.7 kOhm, 0.3 mA from 1.15 V
xrb2  vcc   c2    gnd  rppd w=1u l=14u

* weight quad
* ctlp above ctln steers the inp collector current into ion, so a positive
* control gives a non-inverting voltage on the load.
xq3   ion   ctlp  c1   gnd  npn13G2 Nx=2                      ; low ohmic re steers fully at 0.15 V
xq4   iop   ctln  c1   gnd  npn13G2 Nx=2
xq5   iop   ctlp  c2   gnd  npn13G2 Nx=2
xq6   ion   ctln  c2   gnd  npn13G2 Nx=2

.ends vga
