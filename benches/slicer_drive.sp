* ==============================================================================
* slicer_drive.sp  summation node copy that drives the slicer benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Copy of the summation node
* ------------------------------------------------------------------------------
* The body is that of the sumnode leaf with its summing loads brought out as
* ports, so the loads carry the lane's DC current and the followers its
* level. A unit test holds the two bodies equal.
.subckt sumnode_copy vip vin cip cin vctlp vctln cctlp cctln outp outn sump sumn vbn vcas vcc gnd

* Both VGAs are device copies of vga.sp, so the drawn cell holds them
* directly. MOS junction areas are left to the kit model (as/ad at 0).

* The floor plan and the matching plan are in doc/sumnode_layout.rst. Wire
* estimates take the kit's routed Metal2 figure of 0.17 fF/um (0.25 fF/um for
* the shielded summing nodes) and 0.5 fF for each device terminal reached.
* Both nodes of a differential pair carry the longer route, as drawn.

* ------------------------------------------------------------------------------
* Input followers
* ------------------------------------------------------------------------------
* The followers shift the CTLE and replica outputs down to L2. Their emitters
* sit near 1.4 V, above what an lv drain may see, so each tail has a cascode.
xqfvp vcc   vip   vp   gnd  npn13G2 Nx=1                      ; 0.6 mA drives one lower-pair base
xqfvn vcc   vin   vn   gnd  npn13G2 Nx=1
xqcvp vp    vcas  tvp  gnd  npn13G2 Nx=1
xqcvn vn    vcas  tvn  gnd  npn13G2 Nx=1
xmfvp tvp   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=6
xmfvn tvn   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=6

xqfcp vcc   cip   cp   gnd  npn13G2 Nx=1
xqfcn vcc   cin   cn   gnd  npn13G2 Nx=1
xqccp cp    vcas  tcp  gnd  npn13G2 Nx=1
xqccn cn    vcas  tcn  gnd  npn13G2 Nx=1
xmfcp tcp   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=6
xmfcn tcn   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=6

cwvp  vp    gnd   4f                                           ; wire estimate, 17 um to lower-pair base and cascode
cwvn  vn    gnd   4f                                           ; wire estimate, 17 um to lower-pair base and cascode
cwcp  cp    gnd   4f                                           ; wire estimate, 17 um to lower-pair base and cascode
cwcn  cn    gnd   4f                                           ; wire estimate, 17 um to lower-pair base and cascode
cwtvp tvp   gnd   7f                                           ; wire estimate, 39 um down to the tail bank
cwtvn tvn   gnd   7f                                           ; wire estimate, 39 um down to the tail bank
cwtcp tcp   gnd   7f                                           ; wire estimate, 39 um down to the tail bank
cwtcn tcn   gnd   7f                                           ; wire estimate, 39 um down to the tail bank

* ------------------------------------------------------------------------------
* Victim VGA
* ------------------------------------------------------------------------------
xqv1  vc1   vp    ve1  gnd  npn13G2 Nx=2
xqv2  vc2   vn    ve2  gnd  npn13G2 Nx=2
xrvs  ve1   ve2   gnd  rppd w=2u l=1.65u
xmvt1 ve1   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=12
xmvt2 ve2   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=12
xrvb1 vcc   vc1   gnd  rppd w=1u l=14u
xrvb2 vcc   vc2   gnd  rppd w=1u l=14u
xqv3  sumn  vctlp vc1  gnd  npn13G2 Nx=2
xqv4  sump  vctln vc1  gnd  npn13G2 Nx=2
xqv5  sump  vctlp vc2  gnd  npn13G2 Nx=2
xqv6  sumn  vctln vc2  gnd  npn13G2 Nx=2
cwvc1 vc1   gnd   13f                                          ; wire estimate, 63 um along a quad row to bleed and lower pair
cwvc2 vc2   gnd   13f                                          ; wire estimate, 63 um along a quad row to bleed and lower pair
cwve1 ve1   gnd   15f                                          ; wire estimate, 85 um to the degeneration and the interleaved tail
cwve2 ve2   gnd   15f                                          ; wire estimate, 85 um to the degeneration and the interleaved tail

* ------------------------------------------------------------------------------
* Canceller VGA
* ------------------------------------------------------------------------------
xqk1  kc1   cp    ke1  gnd  npn13G2 Nx=2
xqk2  kc2   cn    ke2  gnd  npn13G2 Nx=2
xrks  ke1   ke2   gnd  rppd w=2u l=1.65u
xmkt1 ke1   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=12
xmkt2 ke2   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=12
xrkb1 vcc   kc1   gnd  rppd w=1u l=14u
xrkb2 vcc   kc2   gnd  rppd w=1u l=14u
xqk3  sumn  cctlp kc1  gnd  npn13G2 Nx=2
xqk4  sump  cctln kc1  gnd  npn13G2 Nx=2
xqk5  sump  cctlp kc2  gnd  npn13G2 Nx=2
xqk6  sumn  cctln kc2  gnd  npn13G2 Nx=2
cwkc1 kc1   gnd   12f                                          ; wire estimate, 62 um along a quad row to bleed and lower pair
cwkc2 kc2   gnd   12f                                          ; wire estimate, 62 um along a quad row to bleed and lower pair
cwke1 ke1   gnd   14f                                          ; wire estimate, 77 um to the degeneration and the interleaved tail
cwke2 ke2   gnd   14f                                          ; wire estimate, 77 um to the degeneration and the interleaved tail

* ------------------------------------------------------------------------------
* Summing load
* ------------------------------------------------------------------------------
xrlp  vcc   sump  gnd  rppd w=4u l=2.8u                        ; 200 Ohm, +1.5 dB at full weight
xrln  vcc   sumn  gnd  rppd w=4u l=2.8u
cwsp  sump  gnd   16f                                          ; wire estimate, 53 um shielded across the quad array to load and follower
cwsn  sumn  gnd   16f                                          ; wire estimate, 53 um shielded across the quad array to load and follower

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
* Each drives five slicer inputs and their wiring, about 125 fF. The emitters
* reach 1.42 V at the fast corner, so the tails have cascodes.
xqop  vcc   sump  outp gnd  npn13G2 Nx=2                      ; 1.6 mA slews 125 fF by 0.3 V in 25 ps
xqon  vcc   sumn  outn gnd  npn13G2 Nx=2
xqcp  outp  vcas  top  gnd  npn13G2 Nx=2
xqcn  outn  vcas  ton  gnd  npn13G2 Nx=2
xmop  top   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=16
xmon  ton   vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=16

cwop  outp  gnd   4f                                           ; wire estimate, 16 um to the cascode and the cell edge
cwon  outn  gnd   4f                                           ; wire estimate, 16 um to the cascode and the cell edge
cwtop top   gnd   15f                                          ; wire estimate, 83 um down to the tail bank
cwton ton   gnd   15f                                          ; wire estimate, 83 um down to the tail bank

.ends sumnode_copy

.subckt slicer_drive datap datan outp outn vbn_sum vbn_canc vcas vcc vdd gnd

* ------------------------------------------------------------------------------
* Data into the summing loads
* ------------------------------------------------------------------------------
* The bench's differential data voltage enters the loads as a differential
* current, scaled by a copy of one load resistor held at the load's own drop,
* so that it runs at the load's current and temperature. The slicer pins then
* carry the data within the follower's gain, at the summation node's level.
xrscale vcc     scale   gnd  rppd w=4u l=2.8u                  ; copy of the summing load
vscale  scale   scale_e 0
escale  scale_e gnd     sump gnd 1
bdatap  gnd     sump    i = 0.5*v(datap,datan)*i(vscale)/(v(vcc)-v(scale))
bdatan  gnd     sumn    i = -0.5*v(datap,datan)*i(vscale)/(v(vcc)-v(scale))

* ------------------------------------------------------------------------------
* Idle inputs and weight controls
* ------------------------------------------------------------------------------
* The CTLE and replica outputs stand at their idle level behind about their
* own output resistance. Both weight DACs sit at code 0. The summed quad
* current, and with it the load's common level, is the same at every code.
vidle   idle  gnd  {vcc-0.25}
rctp    idle  vip  77
rctn    idle  vin  77
rcap    idle  cip  77
rcan    idle  cin  77
xvw     gnd gnd gnd gnd gnd gnd vctlp vctln vbn_sum vcas vcc vdd gnd weight_dac
xwu     gnd gnd gnd gnd gnd gnd cctlp cctln vbn_canc vcas vcc vdd gnd weight_dac

* ------------------------------------------------------------------------------
* Summation node
* ------------------------------------------------------------------------------
xsum    vip vin cip cin vctlp vctln cctlp cctln outp outn sump sumn vbn_sum vcas vcc gnd sumnode_copy

.ends slicer_drive
