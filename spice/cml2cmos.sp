* ==============================================================================
* cml2cmos.sp  L1 CML to full-swing 1.2 V CMOS
* ==============================================================================
.subckt cml2cmos inp inn out vbn vcas vcc vdd gnd

* MOS junction areas are left to the kit model (as/ad at 0, computed from w and ng).
* vcas is not used here. The port stays so every CML-fed cell has the same bias pins.

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------
* One Vbe and a 0.67 divider take the L1 pair to about 1.08 V. The divider ratio
* does not depend on the rhigh sheet corner, and the Vbe and vcc spreads partly
* cancel, so the pair gate level moves only 1.05 to 1.14 V over the corners.
xqfp   vcc  inp  ep   gnd  npn13G2 Nx=1                 ; 25 uA divider current, Vce about 1 V
xqfn   vcc  inn  en   gnd  npn13G2 Nx=1                 ; as xqfp
xr1p   ep   xp   gnd       rhigh w=0.5u l=6.5u          ; about 19 kOhm upper leg
xr2p   xp   gnd  gnd       rhigh w=0.5u l=13.5u         ; about 40 kOhm lower leg
xr1n   en   xn   gnd       rhigh w=0.5u l=6.5u          ; as xr1p
xr2n   xn   gnd  gnd       rhigh w=0.5u l=13.5u         ; as xr2p

* Speed-up capacitors
* Without them the divider and the pair gates form a pole near 0.3 GHz and the
* slow corner loses the 1.25 GHz clock. About 30 fF slightly overcompensates.
xc1p   ep   xp             cap_cmim w=4.5u l=4.5u       ; about 30 fF across the upper leg
xc1n   en   xn             cap_cmim w=4.5u l=4.5u       ; as xc1p
cwxp   xp   gnd  2f                                     ; wire estimate, 15 um to the pair gate
cwxn   xn   gnd  2f                                     ; wire estimate, 15 um to the pair gate

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xm1    na   xp   src  gnd  sg13_lv_nmos w=2u l=0.13u    ; switches fully with 0.34 Vppd at 25 uA a side
xm2    nb   xn   src  gnd  sg13_lv_nmos w=2u l=0.13u    ; as xm1
xmt    src  vbn  gnd  gnd  sg13_lv_nmos w=1u l=0.5u m=2 ; 50 uA tail, two copies of the return reference

* Common-mode return
* Each PMOS returns half the tail current, so the pair injects no common-mode
* current into the transimpedance stages. Their bias copies one tail finger, so
* the match holds at every corner.
xmr    pbias vbn  gnd  gnd  sg13_lv_nmos w=1u l=0.5u    ; one tail finger, 25 uA
xmpr   pbias pbias vdd vdd  sg13_lv_pmos w=2u l=0.5u    ; mirror diode
xmpa   na   pbias vdd  vdd  sg13_lv_pmos w=2u l=0.5u    ; 25 uA into na
xmpb   nb   pbias vdd  vdd  sg13_lv_pmos w=2u l=0.5u    ; 25 uA into nb

* ------------------------------------------------------------------------------
* Transimpedance stages
* ------------------------------------------------------------------------------
* Each inverter is held at its own switching point by its feedback resistor, so
* the slicing inverters that follow, of the same ratio, switch at the middle of
* the swing at every corner. This sets the duty cycle.
xm3a   oa   na   gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  ; switching point near 0.6 V
xm4a   oa   na   vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u  ; raises the switching point to clear the pair
xrfa   oa   na   gnd       rppd w=0.5u l=60u            ; about 30 kOhm, so slow MOS with fast rppd still swing 0.5 V
xm3b   ob   nb   gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  ; as xm3a
xm4b   ob   nb   vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u  ; as xm4a
xrfb   ob   nb   gnd       rppd w=0.5u l=60u            ; as xrfa

* ------------------------------------------------------------------------------
* Slicing and output
* ------------------------------------------------------------------------------
xm5a   ia   oa   gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  ; same ratio as the transimpedance inverter
xm6a   ia   oa   vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u  ; as xm4a
xm5b   ib   ob   gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  ; as xm5a
xm6b   ib   ob   vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u  ; as xm6a

* Cross-coupled keepers
xm7a   ib   ia   gnd  gnd  sg13_lv_nmos w=0.2u l=0.5u   ; long, so slow hot MOS still overdrive it
xm8a   ib   ia   vdd  vdd  sg13_lv_pmos w=0.4u l=0.5u   ; as xm7a
xm7b   ia   ib   gnd  gnd  sg13_lv_nmos w=0.2u l=0.5u   ; as xm7a
xm8b   ia   ib   vdd  vdd  sg13_lv_pmos w=0.4u l=0.5u   ; as xm7a

* Output inverter, with a copy on the other side to balance the keepers
xm9a   out  ia   gnd  gnd  sg13_lv_nmos w=1u l=0.13u    ; drives one standard-cell input and its wire
xm10a  out  ia   vdd  vdd  sg13_lv_pmos w=2u l=0.13u    ; equal rise and fall
xm9b   outb ib   gnd  gnd  sg13_lv_nmos w=1u l=0.13u    ; balance copy
xm10b  outb ib   vdd  vdd  sg13_lv_pmos w=2u l=0.13u    ; balance copy
cwout  out  gnd  5f                                     ; wire estimate, 40 um to the demultiplexer

.ends cml2cmos
