* ==============================================================================
* tap_cell.sp  two-stage fixed CML delay between canceller taps
* ==============================================================================
.subckt tap_cell inp inn outp outn vbn vcas vcc gnd

* The two stages together set the tap spacing. The first stage drives only the
* second stage's input, so it runs at 0.2 mA on a longer load. The second
* stage drives the tap follower, the wire to the FIR and the next cell, so its
* current and load set the tap edge.

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
xra  vcc mp gnd rppd w=1u l=4.2u                               ; 1.15 kOhm, 0.23 V swing at 0.2 mA
xrb  vcc mn gnd rppd w=1u l=4.2u
xqa1 mn inp taila gnd npn13G2 Nx=1                             ; smallest device, least load on the tap
xqa2 mp inn taila gnd npn13G2 Nx=1
xqca taila vcas casa gnd npn13G2 Nx=1                          ; holds the NMOS drain near 0.4 V
xmta casa vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=2        ; 2 unit tails

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
xrc  vcc outp gnd rppd w=1u l=3.2u                             ; 0.9 kOhm, 0.27 V swing at 0.3 mA, L1 levels
xrd  vcc outn gnd rppd w=1u l=3.2u
xqb1 outn mp tailb gnd npn13G2 Nx=1                            ; 0.3 mA, edges near 30 ps into the tap load
xqb2 outp mn tailb gnd npn13G2 Nx=1
xqcb tailb vcas casb gnd npn13G2 Nx=1                          ; holds the NMOS drain near 0.4 V
xmtb casb vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=3        ; 3 unit tails

cwp  mp gnd 2f                                                 ; wire estimate, 10 um stage to stage
cwn  mn gnd 2f                                                 ; wire estimate, 10 um stage to stage

.ends tap_cell
