* ==============================================================================
* lane.sp  receiver lane from pads to the 32-bit word
* ==============================================================================
* Supplies come in by group so that a bench can read each group's current.
.subckt lane padp padn aggp aggn ckp ckn iref
+ word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ mon3 mon2 mon1 mon0 clk312
+ peak1 peak0 dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ w0s w0c4 w0c3 w0c2 w0c1 w0c0 w1s w1c4 w1c3 w1c2 w1c1 w1c0 w2s w2c4 w2c3 w2c2 w2c1 w2c0
+ vws vwc4 vwc3 vwc2 vwc1 vwc0 cwc4 cwc3 cwc2 cwc1 cwc0
+ evp_trim6 evp_trim5 evp_trim4 evp_trim3 evp_trim2 evp_trim1 evp_trim0 evp_trim6_b evp_trim5_b evp_trim4_b evp_trim3_b evp_trim2_b evp_trim1_b evp_trim0_b evp_thr7 evp_thr6 evp_thr5 evp_thr4 evp_thr3 evp_thr2 evp_thr1 evp_thr0 evp_thr7_b evp_thr6_b evp_thr5_b evp_thr4_b evp_thr3_b evp_thr2_b evp_thr1_b evp_thr0_b
+ evn_trim6 evn_trim5 evn_trim4 evn_trim3 evn_trim2 evn_trim1 evn_trim0 evn_trim6_b evn_trim5_b evn_trim4_b evn_trim3_b evn_trim2_b evn_trim1_b evn_trim0_b evn_thr7 evn_thr6 evn_thr5 evn_thr4 evn_thr3 evn_thr2 evn_thr1 evn_thr0 evn_thr7_b evn_thr6_b evn_thr5_b evn_thr4_b evn_thr3_b evn_thr2_b evn_thr1_b evn_thr0_b
+ odp_trim6 odp_trim5 odp_trim4 odp_trim3 odp_trim2 odp_trim1 odp_trim0 odp_trim6_b odp_trim5_b odp_trim4_b odp_trim3_b odp_trim2_b odp_trim1_b odp_trim0_b odp_thr7 odp_thr6 odp_thr5 odp_thr4 odp_thr3 odp_thr2 odp_thr1 odp_thr0 odp_thr7_b odp_thr6_b odp_thr5_b odp_thr4_b odp_thr3_b odp_thr2_b odp_thr1_b odp_thr0_b
+ odn_trim6 odn_trim5 odn_trim4 odn_trim3 odn_trim2 odn_trim1 odn_trim0 odn_trim6_b odn_trim5_b odn_trim4_b odn_trim3_b odn_trim2_b odn_trim1_b odn_trim0_b odn_thr7 odn_thr6 odn_thr5 odn_thr4 odn_thr3 odn_thr2 odn_thr1 odn_thr0 odn_thr7_b odn_thr6_b odn_thr5_b odn_thr4_b odn_thr3_b odn_thr2_b odn_thr1_b odn_thr0_b
+ mnt_trim6 mnt_trim5 mnt_trim4 mnt_trim3 mnt_trim2 mnt_trim1 mnt_trim0 mnt_trim6_b mnt_trim5_b mnt_trim4_b mnt_trim3_b mnt_trim2_b mnt_trim1_b mnt_trim0_b mnt_thr7 mnt_thr6 mnt_thr5 mnt_thr4 mnt_thr3 mnt_thr2 mnt_thr1 mnt_thr0 mnt_thr7_b mnt_thr6_b mnt_thr5_b mnt_thr4_b mnt_thr3_b mnt_thr2_b mnt_thr1_b mnt_thr0_b
+ mdl6 mdl5 mdl4 mdl3 mdl2 mdl1 mdl0
+ vcc_front vcc_canc vcc_sum vcc_clk vcc_slice vcc_demux vcc_conv vcc_bias vdd_bias vdd_dac vdd_cmos gnd

* bias
* Each block group has its own tail line, fed from its own diode.
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas
+ vcc_bias vdd_bias gnd bias

* pads, termination and CTLE
xpadp padp corep vcc_front gnd pad_esd
xpadn padn coren vcc_front gnd pad_esd
xterm corep coren vcc_front gnd rx_term
xctle corep coren ctp ctn peak1 peak0 vbn_front vcas vcc_front vdd_dac gnd ctle

* canceller and summation node
xcanc aggp aggn cap can cctlp cctln dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ w0s w0c4 w0c3 w0c2 w0c1 w0c0 w1s w1c4 w1c3 w1c2 w1c1 w1c0 w2s w2c4 w2c3 w2c2 w2c1 w2c0
+ cwc4 cwc3 cwc2 cwc1 cwc0 peak1 peak0 vbn_canc vcas vcc_canc vdd_dac gnd canceller
xvw vws vwc4 vwc3 vwc2 vwc1 vwc0 vctlp vctln vbn_sum vcas vcc_sum vdd_dac gnd weight_dac
xsum ctp ctn cap can vctlp vctln cctlp cctln slp sln vbn_sum vcas vcc_sum gnd sumnode

* clock buffer
xckb ckp ckn ckep cken vbn_clk vcas vcc_clk gnd clk_buf

* DFE and HBT demultiplexer
xdfe slp sln ckep cken dep den dop don
+ evp_trim6 evp_trim5 evp_trim4 evp_trim3 evp_trim2 evp_trim1 evp_trim0 evp_trim6_b evp_trim5_b evp_trim4_b evp_trim3_b evp_trim2_b evp_trim1_b evp_trim0_b evp_thr7 evp_thr6 evp_thr5 evp_thr4 evp_thr3 evp_thr2 evp_thr1 evp_thr0 evp_thr7_b evp_thr6_b evp_thr5_b evp_thr4_b evp_thr3_b evp_thr2_b evp_thr1_b evp_thr0_b
+ evn_trim6 evn_trim5 evn_trim4 evn_trim3 evn_trim2 evn_trim1 evn_trim0 evn_trim6_b evn_trim5_b evn_trim4_b evn_trim3_b evn_trim2_b evn_trim1_b evn_trim0_b evn_thr7 evn_thr6 evn_thr5 evn_thr4 evn_thr3 evn_thr2 evn_thr1 evn_thr0 evn_thr7_b evn_thr6_b evn_thr5_b evn_thr4_b evn_thr3_b evn_thr2_b evn_thr1_b evn_thr0_b
+ odp_trim6 odp_trim5 odp_trim4 odp_trim3 odp_trim2 odp_trim1 odp_trim0 odp_trim6_b odp_trim5_b odp_trim4_b odp_trim3_b odp_trim2_b odp_trim1_b odp_trim0_b odp_thr7 odp_thr6 odp_thr5 odp_thr4 odp_thr3 odp_thr2 odp_thr1 odp_thr0 odp_thr7_b odp_thr6_b odp_thr5_b odp_thr4_b odp_thr3_b odp_thr2_b odp_thr1_b odp_thr0_b
+ odn_trim6 odn_trim5 odn_trim4 odn_trim3 odn_trim2 odn_trim1 odn_trim0 odn_trim6_b odn_trim5_b odn_trim4_b odn_trim3_b odn_trim2_b odn_trim1_b odn_trim0_b odn_thr7 odn_thr6 odn_thr5 odn_thr4 odn_thr3 odn_thr2 odn_thr1 odn_thr0 odn_thr7_b odn_thr6_b odn_thr5_b odn_thr4_b odn_thr3_b odn_thr2_b odn_thr1_b odn_thr0_b
+ vbn_slice vcas vcc_slice gnd dfe
xdmx dep den dop don ckep cken
+ d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n d7p d7n
+ c125p c125n c125lp c125ln vbn_demux vcas vcc_demux gnd demux_hbt

* monitor comparator path
* The monitor's delay cells take L1 inputs, so they tap the clock pins, which
* the clock buffer's termination holds at the source's level.
xmon slp sln ckp ckn c125p c125n mcmos
+ mnt_trim6 mnt_trim5 mnt_trim4 mnt_trim3 mnt_trim2 mnt_trim1 mnt_trim0 mnt_trim6_b mnt_trim5_b mnt_trim4_b mnt_trim3_b mnt_trim2_b mnt_trim1_b mnt_trim0_b mnt_thr7 mnt_thr6 mnt_thr5 mnt_thr4 mnt_thr3 mnt_thr2 mnt_thr1 mnt_thr0 mnt_thr7_b mnt_thr6_b mnt_thr5_b mnt_thr4_b mnt_thr3_b mnt_thr2_b mnt_thr1_b mnt_thr0_b
+ mdl6 mdl5 mdl4 mdl3 mdl2 mdl1 mdl0
+ vbn_slice vcas vcc_slice vdd_cmos gnd monitor

* CML to CMOS
xcv0 d0p d0n d0 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos
xcv1 d1p d1n d1 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos
xcv2 d2p d2n d2 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos
xcv3 d3p d3n d3 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos
xcv4 d4p d4n d4 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos
xcv5 d5p d5n d5 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos
xcv6 d6p d6n d6 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos
xcv7 d7p d7n d7 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos
xcvck c125lp c125ln ck125 vbn_conv vcas vcc_conv vdd_cmos gnd cml2cmos

* CMOS 1:4
xcmos d7 d6 d5 d4 d3 d2 d1 d0 mcmos ck125
+ word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ mon3 mon2 mon1 mon0 clk312 vdd_cmos gnd cmos_demux

.ends lane
