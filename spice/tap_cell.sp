* ==============================================================================
* tap_cell.sp  three-stage fixed CML delay between canceller taps
* ==============================================================================
.subckt tap_cell inp inn outp outn vbn vcas vcc gnd

* The three stages together set the tap spacing. Two fast low-swing stages at
* 0.2 mA carry much of the delay, because one slower stage would carry more of
* its last bit into each edge. The output stage drives the tap follower, the
* wire to the FIR and the next cell, so its current and load set the tap edge.

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
xra  vcc ap gnd rppd w=1u l=1.9u                               ; 0.56 kOhm, 0.11 V swing at 0.2 mA
xrb  vcc an gnd rppd w=1u l=1.9u
xqa1 an inp taila gnd npn13G2 Nx=1                             ; smallest device, least load on the tap
xqa2 ap inn taila gnd npn13G2 Nx=1
xqca taila vcas casa gnd npn13G2 Nx=1                          ; holds the NMOS drain near 0.4 V
xmta casa vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=2        ; 2 unit tails

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
xrc  vcc bp gnd rppd w=1u l=1.9u                               ; as the first stage
xrd  vcc bn gnd rppd w=1u l=1.9u
xqb1 bn ap tailb gnd npn13G2 Nx=1
xqb2 bp an tailb gnd npn13G2 Nx=1
xqcb tailb vcas casb gnd npn13G2 Nx=1
xmtb casb vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=2

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xre  vcc outp gnd rppd w=1u l=2.3u                             ; 0.66 kOhm, 0.27 V swing at 0.4 mA, L1 levels
xrf  vcc outn gnd rppd w=1u l=2.3u
xqo1 outn bp tailo gnd npn13G2 Nx=1                            ; 0.4 mA, edges near 30 ps at slow into the tap load
xqo2 outp bn tailo gnd npn13G2 Nx=1
xqco tailo vcas caso gnd npn13G2 Nx=1
xmto caso vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=4        ; 4 unit tails

* wire estimates, 10 um stage to stage
cwap ap gnd 2f
cwan an gnd 2f
cwbp bp gnd 2f
cwbn bn gnd 2f

.ends tap_cell
