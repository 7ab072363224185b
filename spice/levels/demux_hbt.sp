* ==============================================================================
* demux_hbt.sp  HBT 1:8 demultiplexer, two 1:2 trees per half
* ==============================================================================
.subckt demux_hbt dep den dop don ckp ckn
+ d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n d7p d7n
+ clk125p clk125n clk125lp clk125ln vbn vcas vcc gnd

* bit order
* At every rising crossing of clk125, d0..d7 hold eight consecutive bits in
* arrival order, d0 the earliest. d0, d2, d4 and d6 come from the even tree
* (bits sampled on rising CK), d1, d3, d5 and d7 from the odd tree. The
* dividers start in either state, so the group boundary falls on any even bit.

* clock division
* The even tree runs on the I phase and the odd tree on the Q phase, half a
* CK period later. The second divider runs from Q, which puts its edges near
* the middle of the first-level outputs of both trees.
xdiv_a ckp ckn ip in qp qn qlp qln vbn vcas vcc gnd div2 itail=0.4m ifollow=0.25m
xdiv_b qp qn jp jn clk125p clk125n clk125lp clk125ln vbn vcas vcc gnd div2 itail=0.25m ifollow=0.25m

* even first level
* Each 1:2 is three latches. The a branch is a master-slave pair that takes
* the bit at the falling phase edge, the b branch a single latch that takes
* the bit at the rising edge, so both outputs hold their bits together for
* about three quarters of the output period and one edge of the next clock
* can take them both.
xle_a1 dep den ip in ea1p ea1n vbn vcas vcc gnd cml_latch itail=0.5m
xle_a2 ea1p ea1n in ip eap ean vbn vcas vcc gnd cml_latch itail=0.5m
xle_b  dep den in ip ebp ebn vbn vcas vcc gnd cml_latch itail=0.5m

* odd first level
xlo_a1 dop don qp qn oa1p oa1n vbn vcas vcc gnd cml_latch itail=0.5m
xlo_a2 oa1p oa1n qn qp oap oan vbn vcas vcc gnd cml_latch itail=0.5m
xlo_b  dop don qn qp obp obn vbn vcas vcc gnd cml_latch itail=0.5m

* second level, even a branch
xl_eaa1 eap ean jp jn eaa1p eaa1n vbn vcas vcc gnd cml_latch itail=0.35m
xl_eaa2 eaa1p eaa1n jn jp d0p d0n vbn vcas vcc gnd cml_latch itail=0.35m
xl_eab  eap ean jn jp d4p d4n vbn vcas vcc gnd cml_latch itail=0.35m

* second level, even b branch
xl_eba1 ebp ebn jp jn eba1p eba1n vbn vcas vcc gnd cml_latch itail=0.35m
xl_eba2 eba1p eba1n jn jp d2p d2n vbn vcas vcc gnd cml_latch itail=0.35m
xl_ebb  ebp ebn jn jp d6p d6n vbn vcas vcc gnd cml_latch itail=0.35m

* second level, odd a branch
xl_oaa1 oap oan jp jn oaa1p oaa1n vbn vcas vcc gnd cml_latch itail=0.35m
xl_oaa2 oaa1p oaa1n jn jp d1p d1n vbn vcas vcc gnd cml_latch itail=0.35m
xl_oab  oap oan jn jp d5p d5n vbn vcas vcc gnd cml_latch itail=0.35m

* second level, odd b branch
xl_oba1 obp obn jp jn oba1p oba1n vbn vcas vcc gnd cml_latch itail=0.35m
xl_oba2 oba1p oba1n jn jp d3p d3n vbn vcas vcc gnd cml_latch itail=0.35m
xl_obb  obp obn jn jp d7p d7n vbn vcas vcc gnd cml_latch itail=0.35m

* wiring
cw_ip ip gnd 20f                                          ; wire estimate, I clock along the even row
cw_in in gnd 20f                                          ; wire estimate, I clock along the even row
cw_qp qp gnd 25f                                          ; wire estimate, Q clock along the odd row and divider
cw_qn qn gnd 25f                                          ; wire estimate, Q clock along the odd row and divider
cw_jp jp gnd 40f                                          ; wire estimate, 1.25 GHz clock along twelve latches
cw_jn jn gnd 40f                                          ; wire estimate, 1.25 GHz clock along twelve latches
cw_eap eap gnd 8f                                         ; wire estimate, first to second level
cw_ean ean gnd 8f                                         ; wire estimate, first to second level
cw_ebp ebp gnd 8f                                         ; wire estimate, first to second level
cw_ebn ebn gnd 8f                                         ; wire estimate, first to second level
cw_oap oap gnd 8f                                         ; wire estimate, first to second level
cw_oan oan gnd 8f                                         ; wire estimate, first to second level
cw_obp obp gnd 8f                                         ; wire estimate, first to second level
cw_obn obn gnd 8f                                         ; wire estimate, first to second level
.ends demux_hbt
