* ==============================================================================
* cml_latch.sp  three-level HBT CML latch, scalable tail
* ==============================================================================
.subckt cml_latch dp dn ckp ckn qp qn vbn vcas vcc gnd
.param itail=1m
.param swing=0.28
* Tail and load follow itail: one 2 um NMOS finger per 50 uA, and a 2 um wide
* rppd load of swing/itail (260 Ohm/sq plus 35 Ohm of heads). MOS junction
* areas are left to the kit model (as/ad = 0).
.param rload={swing/itail}
.param lload={(rload-35)/130*1u}
.param fingers={floor(itail/50u+0.5)}

* loads
xrp vcc qp gnd rppd w=2u l={lload}                      ; 0.28 V swing at tt, L1 output
xrn vcc qn gnd rppd w=2u l={lload}

* data pair
xq1 qn dp td gnd npn13G2 Nx=1                            ; L1 input, emitters near 1.5 V
xq2 qp dn td gnd npn13G2 Nx=1

* hold pair
xq3 qn qp th gnd npn13G2 Nx=1                            ; regenerates on its own collectors
xq4 qp qn th gnd npn13G2 Nx=1

* clock pair
xq5 td ckp tail gnd npn13G2 Nx=1                         ; L2 clock, emitters near 0.6 V
xq6 th ckn tail gnd npn13G2 Nx=1

* tail
xmt tail vbn gnd gnd sg13_lv_nmos w={fingers*2u} l=0.5u ng={fingers} ; itail, drain 0.55..0.8 V

* wiring
cw_qp qp gnd 4f                                           ; wire estimate, cross-coupling and output stub
cw_qn qn gnd 4f                                           ; wire estimate, cross-coupling and output stub
cw_td td gnd 2f                                           ; wire estimate, stacked emitters
cw_th th gnd 2f                                           ; wire estimate, stacked emitters
.ends cml_latch
