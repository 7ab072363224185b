* ==============================================================================
* dfe_mux.sp  CML 2:1 select with L1 select and internal followers
* ==============================================================================
.subckt dfe_mux ap an bp bn selp seln outp outn vbn vcas vcc gnd
.param itail=0.4m
.param ifollow=0.2m
.param swing=0.28
* MOS junction areas are left to the kit model (as/ad = 0).
.param rload={swing/itail}
.param lload={(rload-35)/130*1u}
.param fingers={floor(itail/50u+0.5)}
.param ffingers={floor(ifollow/50u+0.5)}

* select followers
* The select arrives at L1 from the other half's decision latch. A follower
* shifts it to L2 here, so the latch needs no follower of its own.
xqfp vcc selp fp gnd npn13G2 Nx=1                        ; L1 to L2, 0.2 mA
xqfn vcc seln fn gnd npn13G2 Nx=1
xqcp fp vcas xp gnd npn13G2 Nx=1                          ; shields the NMOS from the 1.45 V emitter
xqcn fn vcas xn gnd npn13G2 Nx=1
xmfp xp vbn gnd gnd sg13_lv_nmos w={ffingers*2u} l=0.5u ng={ffingers} ; follower sink, drain near 0.45 V
xmfn xn vbn gnd gnd sg13_lv_nmos w={ffingers*2u} l=0.5u ng={ffingers}

* loads
xrp vcc outp gnd rppd w=2u l={lload}                    ; 0.28 V swing at tt, L1 output
xrn vcc outn gnd rppd w=2u l={lload}

* a pair
xq1 outn ap ta gnd npn13G2 Nx=1                          ; L1 input
xq2 outp an ta gnd npn13G2 Nx=1

* b pair
xq3 outn bp tb gnd npn13G2 Nx=1
xq4 outp bn tb gnd npn13G2 Nx=1

* select pair
xq5 ta fp tail gnd npn13G2 Nx=1                          ; L2 select, emitters near 0.6 V
xq6 tb fn tail gnd npn13G2 Nx=1

* tail
xmt tail vbn gnd gnd sg13_lv_nmos w={fingers*2u} l=0.5u ng={fingers} ; 0.4 mA, one latch input to drive

* wiring
cw_outp outp gnd 3f                                       ; wire estimate, output stub
cw_outn outn gnd 3f                                       ; wire estimate, output stub
cw_fp fp gnd 3f                                           ; wire estimate, follower to select pair
cw_fn fn gnd 3f                                           ; wire estimate, follower to select pair
.ends dfe_mux
