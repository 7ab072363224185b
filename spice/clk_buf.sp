* ==============================================================================
* clk_buf.sp  terminated 5 GHz clock input, L2 drivers
* ==============================================================================
.subckt clk_buf ckp ckn outp outn vbn vcas vcc gnd

* ------------------------------------------------------------------------------
* Input termination
* ------------------------------------------------------------------------------
* The centre tap is only decoupled, so the source sets the input common mode.
* MOS junction areas are left at 0 so that the kit computes them from w and ng.

xrtp  ckp      centre   gnd      rppd w=10u l=1.65u           ; 50 Ohm, wide for current and matching
xrtn  ckn      centre   gnd      rppd w=10u l=1.65u
xctc  centre   gnd      cap_cmim w=10u l=10u                  ; 0.15 pF, common-mode return at 5 GHz

* ------------------------------------------------------------------------------
* Limiting stage
* ------------------------------------------------------------------------------
* The inputs sit near vcc - 0.2 V, so the tail needs a cascode.

xrlp  vcc      lim_p    gnd      rppd w=1u l=1.0u             ; 330 Ohm, L1 swing at 0.85 mA
xrln  vcc      lim_n    gnd      rppd w=1u l=1.0u
xqip  lim_n    ckp      lim_e    gnd  npn13G2 Nx=1            ; switches fully from 0.3 Vppd
xqin  lim_p    ckn      lim_e    gnd  npn13G2 Nx=1
xqlc  lim_e    vcas     lim_t    gnd  npn13G2 Nx=1            ; keeps the tail drain near 0.37 V
xmlt  lim_t    vbn      gnd      gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=8   ; 0.85 mA

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
* The falling edge at the full clock load is set by the follower current.

xqfp  vcc      lim_p    outp     gnd  npn13G2 Nx=2            ; 1.7 mA into 280 fF per side
xqfn  vcc      lim_n    outn     gnd  npn13G2 Nx=2
xqfcp outp     vcas     fol_p    gnd  npn13G2 Nx=2            ; L2 sits above the lv drain limit
xqfcn outn     vcas     fol_n    gnd  npn13G2 Nx=2
xmfp  fol_p    vbn      gnd      gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=18  ; 1.7 mA, 15 ps edges at full load
xmfn  fol_n    vbn      gnd      gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=18

* output wiring
cwop  outp     gnd      100f                                  ; wire estimate, clock spine to six loads
cwon  outn     gnd      100f                                  ; wire estimate, clock spine to six loads

.ends clk_buf
