* ==============================================================================
* agg_buf.sp  aggressor input buffer ahead of the delay line
* ==============================================================================
.subckt agg_buf aggp aggn outp outn vbn vcas vcc gnd

* loads
xrlp vcc outp gnd rppd w=1u l=0.8u                             ; 278 Ohm, 0.27 V swing at 0.97 mA
xrln vcc outn gnd rppd w=1u l=0.8u

* switching pair
xq1 outn aggp tail gnd npn13G2 Nx=1                            ; 1 mA, near half the peak-fT current
xq2 outp aggn tail gnd npn13G2 Nx=1

* cascoded tail
xqc tail vcas cas gnd npn13G2 Nx=1                             ; L1 inputs put the emitters near 1.4 V
xmt cas vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=10         ; 10 unit tails

.ends agg_buf
