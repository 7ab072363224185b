* ==============================================================================
* dfe.sp  half-rate loop-unrolled one-tap DFE with decision latches
* ==============================================================================
.subckt dfe inp inn ckp ckn dep den dop don
+ evp_trim6 evp_trim5 evp_trim4 evp_trim3 evp_trim2 evp_trim1 evp_trim0 evp_trim6_b evp_trim5_b evp_trim4_b evp_trim3_b evp_trim2_b evp_trim1_b evp_trim0_b evp_thr7 evp_thr6 evp_thr5 evp_thr4 evp_thr3 evp_thr2 evp_thr1 evp_thr0 evp_thr7_b evp_thr6_b evp_thr5_b evp_thr4_b evp_thr3_b evp_thr2_b evp_thr1_b evp_thr0_b
+ evn_trim6 evn_trim5 evn_trim4 evn_trim3 evn_trim2 evn_trim1 evn_trim0 evn_trim6_b evn_trim5_b evn_trim4_b evn_trim3_b evn_trim2_b evn_trim1_b evn_trim0_b evn_thr7 evn_thr6 evn_thr5 evn_thr4 evn_thr3 evn_thr2 evn_thr1 evn_thr0 evn_thr7_b evn_thr6_b evn_thr5_b evn_thr4_b evn_thr3_b evn_thr2_b evn_thr1_b evn_thr0_b
+ odp_trim6 odp_trim5 odp_trim4 odp_trim3 odp_trim2 odp_trim1 odp_trim0 odp_trim6_b odp_trim5_b odp_trim4_b odp_trim3_b odp_trim2_b odp_trim1_b odp_trim0_b odp_thr7 odp_thr6 odp_thr5 odp_thr4 odp_thr3 odp_thr2 odp_thr1 odp_thr0 odp_thr7_b odp_thr6_b odp_thr5_b odp_thr4_b odp_thr3_b odp_thr2_b odp_thr1_b odp_thr0_b
+ odn_trim6 odn_trim5 odn_trim4 odn_trim3 odn_trim2 odn_trim1 odn_trim0 odn_trim6_b odn_trim5_b odn_trim4_b odn_trim3_b odn_trim2_b odn_trim1_b odn_trim0_b odn_thr7 odn_thr6 odn_thr5 odn_thr4 odn_thr3 odn_thr2 odn_thr1 odn_thr0 odn_thr7_b odn_thr6_b odn_thr5_b odn_thr4_b odn_thr3_b odn_thr2_b odn_thr1_b odn_thr0_b
+ vbn vcas vcc gnd

* even comparators, rising CK
xcmp_evp inp inn ckp ckn evp_p evp_n
+ evp_trim6 evp_trim5 evp_trim4 evp_trim3 evp_trim2 evp_trim1 evp_trim0 evp_trim6_b evp_trim5_b evp_trim4_b evp_trim3_b evp_trim2_b evp_trim1_b evp_trim0_b evp_thr7 evp_thr6 evp_thr5 evp_thr4 evp_thr3 evp_thr2 evp_thr1 evp_thr0 evp_thr7_b evp_thr6_b evp_thr5_b evp_thr4_b evp_thr3_b evp_thr2_b evp_thr1_b evp_thr0_b
+ vbn vcas vcc gnd comparator
xcmp_evn inp inn ckp ckn evn_p evn_n
+ evn_trim6 evn_trim5 evn_trim4 evn_trim3 evn_trim2 evn_trim1 evn_trim0 evn_trim6_b evn_trim5_b evn_trim4_b evn_trim3_b evn_trim2_b evn_trim1_b evn_trim0_b evn_thr7 evn_thr6 evn_thr5 evn_thr4 evn_thr3 evn_thr2 evn_thr1 evn_thr0 evn_thr7_b evn_thr6_b evn_thr5_b evn_thr4_b evn_thr3_b evn_thr2_b evn_thr1_b evn_thr0_b
+ vbn vcas vcc gnd comparator

* odd comparators, falling CK
xcmp_odp inp inn ckn ckp odp_p odp_n
+ odp_trim6 odp_trim5 odp_trim4 odp_trim3 odp_trim2 odp_trim1 odp_trim0 odp_trim6_b odp_trim5_b odp_trim4_b odp_trim3_b odp_trim2_b odp_trim1_b odp_trim0_b odp_thr7 odp_thr6 odp_thr5 odp_thr4 odp_thr3 odp_thr2 odp_thr1 odp_thr0 odp_thr7_b odp_thr6_b odp_thr5_b odp_thr4_b odp_thr3_b odp_thr2_b odp_thr1_b odp_thr0_b
+ vbn vcas vcc gnd comparator
xcmp_odn inp inn ckn ckp odn_p odn_n
+ odn_trim6 odn_trim5 odn_trim4 odn_trim3 odn_trim2 odn_trim1 odn_trim0 odn_trim6_b odn_trim5_b odn_trim4_b odn_trim3_b odn_trim2_b odn_trim1_b odn_trim0_b odn_thr7 odn_thr6 odn_thr5 odn_thr4 odn_thr3 odn_thr2 odn_thr1 odn_thr0 odn_thr7_b odn_thr6_b odn_thr5_b odn_thr4_b odn_thr3_b odn_thr2_b odn_thr1_b odn_thr0_b
+ vbn vcas vcc gnd comparator

* even select and decision latch
* The latch is transparent while CK is low. It opens 1 UI after its
* comparators fire and closes on the next rising CK, so every decision is held
* for 2 UI. The odd latch opens on that same rising edge, which makes the hold
* race the faster of comparator clk-to-q plus mux and latch clk-to-q plus the
* select follower. The loop, from a latch opening to the other mux output
* settling, must fit in 1 UI.
xmux_ev evp_p evp_n evn_p evn_n dop don mev_p mev_n vbn vcas vcc gnd dfe_mux
xlat_ev mev_p mev_n ckn ckp dep den vbn vcas vcc gnd cml_latch itail=1m

* odd select and decision latch
xmux_od odp_p odp_n odn_p odn_n dep den mod_p mod_n vbn vcas vcc gnd dfe_mux
xlat_od mod_p mod_n ckp ckn dop don vbn vcas vcc gnd cml_latch itail=1m

* wiring
cw_evp_p evp_p gnd 6f                                     ; wire estimate, comparator to mux
cw_evp_n evp_n gnd 6f                                     ; wire estimate, comparator to mux
cw_evn_p evn_p gnd 6f                                     ; wire estimate, comparator to mux
cw_evn_n evn_n gnd 6f                                     ; wire estimate, comparator to mux
cw_odp_p odp_p gnd 6f                                     ; wire estimate, comparator to mux
cw_odp_n odp_n gnd 6f                                     ; wire estimate, comparator to mux
cw_odn_p odn_p gnd 6f                                     ; wire estimate, comparator to mux
cw_odn_n odn_n gnd 6f                                     ; wire estimate, comparator to mux
cw_dep dep gnd 10f                                        ; wire estimate, decision to odd mux and demux
cw_den den gnd 10f                                        ; wire estimate, decision to odd mux and demux
cw_dop dop gnd 10f                                        ; wire estimate, decision to even mux and demux
cw_don don gnd 10f                                        ; wire estimate, decision to even mux and demux
.ends dfe
