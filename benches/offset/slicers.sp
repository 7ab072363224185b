* ==============================================================================
* slicers.sp  summation node and five slicers at calibration
* ==============================================================================
* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Supplies, reference, clocks and codes follow the power node of the bench
* script, so the slicers power up inside the pseudo-transient and no latch
* starts balanced.
evcc   vcc      0        power 0 {vcc}
evdd   vdd      0        power 0 {vdd}
giref  vcc      iref     power 0 100u
rref   vcc      iref     1meg
xbias  iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* 5 GHz, 1.2 Vppd open circuit behind 50 Ohm per side, common mode vcc - 0.2 V,
* 25 ps edges. The first rising edge at the pins is near 62 ps.
vckd   ckd      0        pulse(-0.6 0.6 50p 25p 25p 75p 200p)
bckp   ckp_src  0        v = v(power)*({vcc-0.2} + v(ckd)/2)
bckn   ckn_src  0        v = v(power)*({vcc-0.2} - v(ckd)/2)
rckp   ckp_src  ckp      50
rckn   ckn_src  ckn      50
xclock ckp ckn ck2p ck2n vbn_clk vcas vcc 0 clk_buf

* ------------------------------------------------------------------------------
* Summation node at the calibration codes
* ------------------------------------------------------------------------------
* The lane's summation node drives all five slicers, with the victim weight
* DAC at code 0 and the canceller VGA's weight DAC at code 18, as offset
* calibration sets them. The CTLE and replica outputs stand at their idle
* level behind about their own output resistance.
eidle    idle     0        power 0 {vcc-0.25}
rctp     idle     ctp      77
rctn     idle     ctn      77
rcap     idle     cap      77
rcan     idle     can      77

.param ccode = 18
ecc4     cc4      0  power 0 {vdd*(floor(ccode/16)-2*floor(ccode/32))}
ecc3     cc3      0  power 0 {vdd*(floor(ccode/8)-2*floor(ccode/16))}
ecc2     cc2      0  power 0 {vdd*(floor(ccode/4)-2*floor(ccode/8))}
ecc1     cc1      0  power 0 {vdd*(floor(ccode/2)-2*floor(ccode/4))}
ecc0     cc0      0  power 0 {vdd*(ccode-2*floor(ccode/2))}

xvw      0 0 0 0 0 0 vctlp vctln vbn_sum vcas vcc vdd 0 weight_dac
xwu      0 cc4 cc3 cc2 cc1 cc0 cctlp cctln vbn_canc vcas vcc vdd 0 weight_dac
xsum     ctp ctn cap can vctlp vctln cctlp cctln slp sln vbn_sum vcas vcc 0 sumnode

* ------------------------------------------------------------------------------
* Slicer inputs
* ------------------------------------------------------------------------------
* Each slicer has its own source in series with the summation node's outputs,
* so that the five searches run side by side and every trip point is read at
* the summation node's output with its offset included. The bench script sets
* every x node while the transient runs (external sources of the shared
* ngspice library, whose value adds to their dc value of 0) and moves it with
* 10 ps ramps.
vx_evp   x_evp    0        dc 0 external
vx_evn   x_evn    0        dc 0 external
vx_odp   x_odp    0        dc 0 external
vx_odn   x_odn    0        dc 0 external
vx_mnt   x_mnt    0        dc 0 external

* Balance at the operating point
* While servo is 1 (operating point only), each input is pulled to where its
* master latch output balances. A slicer far from its trip point would
* otherwise start with one master data device over 1 K hotter than its partner,
* which reads as a few mV of offset that decays over 5 ns. The 1 ns filter
* keeps the loop stable in the pseudo-transient.
vservo   servo    0        dc 0 external
bevp_m   m_evp    0        v = v(xcmp_evp.mas_p) - v(xcmp_evp.mas_n)
bevn_m   m_evn    0        v = v(xcmp_evn.mas_p) - v(xcmp_evn.mas_n)
bodp_m   m_odp    0        v = v(xcmp_odp.mas_p) - v(xcmp_odp.mas_n)
bodn_m   m_odn    0        v = v(xcmp_odn.mas_p) - v(xcmp_odn.mas_n)
bmnt_m   m_mnt    0        v = v(xcmp_mnt.mas_p) - v(xcmp_mnt.mas_n)
rfevp    m_evp    f_evp    1k                                 ; with 1 pF, the 1 ns filter
rfevn    m_evn    f_evn    1k
rfodp    m_odp    f_odp    1k
rfodn    m_odn    f_odn    1k
rfmnt    m_mnt    f_mnt    1k
cfevp    f_evp    0        1p
cfevn    f_evn    0        1p
cfodp    f_odp    0        1p
cfodn    f_odn    0        1p
cfmnt    f_mnt    0        1p
bevp_x   xt_evp   0        v = v(x_evp) - 50*v(servo)*v(f_evp)
bevn_x   xt_evn   0        v = v(x_evn) - 50*v(servo)*v(f_evn)
bodp_x   xt_odp   0        v = v(x_odp) - 50*v(servo)*v(f_odp)
bodn_x   xt_odn   0        v = v(x_odn) - 50*v(servo)*v(f_odn)
bmnt_x   xt_mnt   0        v = v(x_mnt) - 50*v(servo)*v(f_mnt)

bevp_sp  evp_ip   slp      v = v(xt_evp)/2
bevp_sn  evp_in   sln      v = -v(xt_evp)/2
bevn_sp  evn_ip   slp      v = v(xt_evn)/2
bevn_sn  evn_in   sln      v = -v(xt_evn)/2
bodp_sp  odp_ip   slp      v = v(xt_odp)/2
bodp_sn  odp_in   sln      v = -v(xt_odp)/2
bodn_sp  odn_ip   slp      v = v(xt_odn)/2
bodn_sn  odn_in   sln      v = -v(xt_odn)/2
bmnt_sp  mnt_ip   slp      v = v(xt_mnt)/2
bmnt_sn  mnt_in   sln      v = -v(xt_mnt)/2
cwevpp   evp_ip   0        10f                                ; wire estimate, summation node to slicer
cwevpn   evp_in   0        10f                                ; wire estimate, summation node to slicer
cwevnp   evn_ip   0        10f                                ; wire estimate, summation node to slicer
cwevnn   evn_in   0        10f                                ; wire estimate, summation node to slicer
cwodpp   odp_ip   0        10f                                ; wire estimate, summation node to slicer
cwodpn   odp_in   0        10f                                ; wire estimate, summation node to slicer
cwodnp   odn_ip   0        10f                                ; wire estimate, summation node to slicer
cwodnn   odn_in   0        10f                                ; wire estimate, summation node to slicer
cwmntp   mnt_ip   0        10f                                ; wire estimate, summation node to slicer
cwmntn   mnt_in   0        10f                                ; wire estimate, summation node to slicer

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Every threshold is 0, so one set of threshold bits serves all five slicers.
* Trim bits are two's complement, as the register block drives them.
.param ut = 256
ethr7    thr7     0  power 0 {vdd*(floor(ut/128)-2*floor(ut/256))}
ethr7_b  thr7_b   0  power 0 {vdd*(1-(floor(ut/128)-2*floor(ut/256)))}
ethr6    thr6     0  power 0 {vdd*(floor(ut/64)-2*floor(ut/128))}
ethr6_b  thr6_b   0  power 0 {vdd*(1-(floor(ut/64)-2*floor(ut/128)))}
ethr5    thr5     0  power 0 {vdd*(floor(ut/32)-2*floor(ut/64))}
ethr5_b  thr5_b   0  power 0 {vdd*(1-(floor(ut/32)-2*floor(ut/64)))}
ethr4    thr4     0  power 0 {vdd*(floor(ut/16)-2*floor(ut/32))}
ethr4_b  thr4_b   0  power 0 {vdd*(1-(floor(ut/16)-2*floor(ut/32)))}
ethr3    thr3     0  power 0 {vdd*(floor(ut/8)-2*floor(ut/16))}
ethr3_b  thr3_b   0  power 0 {vdd*(1-(floor(ut/8)-2*floor(ut/16)))}
ethr2    thr2     0  power 0 {vdd*(floor(ut/4)-2*floor(ut/8))}
ethr2_b  thr2_b   0  power 0 {vdd*(1-(floor(ut/4)-2*floor(ut/8)))}
ethr1    thr1     0  power 0 {vdd*(floor(ut/2)-2*floor(ut/4))}
ethr1_b  thr1_b   0  power 0 {vdd*(1-(floor(ut/2)-2*floor(ut/4)))}
ethr0    thr0     0  power 0 {vdd*(ut-2*floor(ut/2))}
ethr0_b  thr0_b   0  power 0 {vdd*(1-(ut-2*floor(ut/2)))}

* Each slicer's trim code is the voltage of its code node, also set by the
* bench script, and decoded here into the bits that the register block drives.
vcode_evp code_evp 0 dc 0 external
vcode_evn code_evn 0 dc 0 external
vcode_odp code_odp 0 dc 0 external
vcode_odn code_odn 0 dc 0 external
vcode_mnt code_mnt 0 dc 0 external

.subckt trim_code code t6 t5 t4 t3 t2 t1 t0 t6_b t5_b t4_b t3_b t2_b t1_b t0_b vdd
bt6   t6   0 v = v(vdd)*(floor((v(code)+128.5)/64) - 2*floor((v(code)+128.5)/128))
bt6_b t6_b 0 v = v(vdd)*(1 - floor((v(code)+128.5)/64) + 2*floor((v(code)+128.5)/128))
bt5   t5   0 v = v(vdd)*(floor((v(code)+128.5)/32) - 2*floor((v(code)+128.5)/64))
bt5_b t5_b 0 v = v(vdd)*(1 - floor((v(code)+128.5)/32) + 2*floor((v(code)+128.5)/64))
bt4   t4   0 v = v(vdd)*(floor((v(code)+128.5)/16) - 2*floor((v(code)+128.5)/32))
bt4_b t4_b 0 v = v(vdd)*(1 - floor((v(code)+128.5)/16) + 2*floor((v(code)+128.5)/32))
bt3   t3   0 v = v(vdd)*(floor((v(code)+128.5)/8) - 2*floor((v(code)+128.5)/16))
bt3_b t3_b 0 v = v(vdd)*(1 - floor((v(code)+128.5)/8) + 2*floor((v(code)+128.5)/16))
bt2   t2   0 v = v(vdd)*(floor((v(code)+128.5)/4) - 2*floor((v(code)+128.5)/8))
bt2_b t2_b 0 v = v(vdd)*(1 - floor((v(code)+128.5)/4) + 2*floor((v(code)+128.5)/8))
bt1   t1   0 v = v(vdd)*(floor((v(code)+128.5)/2) - 2*floor((v(code)+128.5)/4))
bt1_b t1_b 0 v = v(vdd)*(1 - floor((v(code)+128.5)/2) + 2*floor((v(code)+128.5)/4))
bt0   t0   0 v = v(vdd)*(floor((v(code)+128.5)/1) - 2*floor((v(code)+128.5)/2))
bt0_b t0_b 0 v = v(vdd)*(1 - floor((v(code)+128.5)/1) + 2*floor((v(code)+128.5)/2))
.ends trim_code

xcode_evp code_evp evp_trim6 evp_trim5 evp_trim4 evp_trim3 evp_trim2 evp_trim1 evp_trim0 evp_trim6_b evp_trim5_b evp_trim4_b evp_trim3_b evp_trim2_b evp_trim1_b evp_trim0_b vdd trim_code
xcode_evn code_evn evn_trim6 evn_trim5 evn_trim4 evn_trim3 evn_trim2 evn_trim1 evn_trim0 evn_trim6_b evn_trim5_b evn_trim4_b evn_trim3_b evn_trim2_b evn_trim1_b evn_trim0_b vdd trim_code
xcode_odp code_odp odp_trim6 odp_trim5 odp_trim4 odp_trim3 odp_trim2 odp_trim1 odp_trim0 odp_trim6_b odp_trim5_b odp_trim4_b odp_trim3_b odp_trim2_b odp_trim1_b odp_trim0_b vdd trim_code
xcode_odn code_odn odn_trim6 odn_trim5 odn_trim4 odn_trim3 odn_trim2 odn_trim1 odn_trim0 odn_trim6_b odn_trim5_b odn_trim4_b odn_trim3_b odn_trim2_b odn_trim1_b odn_trim0_b vdd trim_code
xcode_mnt code_mnt mnt_trim6 mnt_trim5 mnt_trim4 mnt_trim3 mnt_trim2 mnt_trim1 mnt_trim0 mnt_trim6_b mnt_trim5_b mnt_trim4_b mnt_trim3_b mnt_trim2_b mnt_trim1_b mnt_trim0_b vdd trim_code

* ------------------------------------------------------------------------------
* DFE comparators, muxes and decision latches
* ------------------------------------------------------------------------------
* The DFE of the lane with each comparator on its own input, and all four on
* the rising clock edge. The operating point is found with the clock standing
* still, which leaves the masters on the other edge latched, one hold device
* some 4 K hotter than its partner. That reads as up to 4 mV of offset which
* decays over more than 10 ns, far longer than the searches. The polarity of
* the sampling edge has no bearing on a DC offset.
xcmp_evp evp_ip evp_in ck2p ck2n evp_p evp_n
+ evp_trim6 evp_trim5 evp_trim4 evp_trim3 evp_trim2 evp_trim1 evp_trim0 evp_trim6_b evp_trim5_b evp_trim4_b evp_trim3_b evp_trim2_b evp_trim1_b evp_trim0_b
+ thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b
+ vbn_slice vcas vcc 0 comparator
xcmp_evn evn_ip evn_in ck2p ck2n evn_p evn_n
+ evn_trim6 evn_trim5 evn_trim4 evn_trim3 evn_trim2 evn_trim1 evn_trim0 evn_trim6_b evn_trim5_b evn_trim4_b evn_trim3_b evn_trim2_b evn_trim1_b evn_trim0_b
+ thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b
+ vbn_slice vcas vcc 0 comparator
xcmp_odp odp_ip odp_in ck2p ck2n odp_p odp_n
+ odp_trim6 odp_trim5 odp_trim4 odp_trim3 odp_trim2 odp_trim1 odp_trim0 odp_trim6_b odp_trim5_b odp_trim4_b odp_trim3_b odp_trim2_b odp_trim1_b odp_trim0_b
+ thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b
+ vbn_slice vcas vcc 0 comparator
xcmp_odn odn_ip odn_in ck2p ck2n odn_p odn_n
+ odn_trim6 odn_trim5 odn_trim4 odn_trim3 odn_trim2 odn_trim1 odn_trim0 odn_trim6_b odn_trim5_b odn_trim4_b odn_trim3_b odn_trim2_b odn_trim1_b odn_trim0_b
+ thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b
+ vbn_slice vcas vcc 0 comparator

xmux_ev evp_p evp_n evn_p evn_n dop don mev_p mev_n vbn_slice vcas vcc 0 dfe_mux
xlat_ev mev_p mev_n ck2n ck2p dep den vbn_slice vcas vcc 0 cml_latch itail=1m
xmux_od odp_p odp_n odn_p odn_n dep den mod_p mod_n vbn_slice vcas vcc 0 dfe_mux
xlat_od mod_p mod_n ck2p ck2n dop don vbn_slice vcas vcc 0 cml_latch itail=1m

cw_evp_p evp_p 0 6f                                           ; wire estimate, comparator to mux
cw_evp_n evp_n 0 6f                                           ; wire estimate, comparator to mux
cw_evn_p evn_p 0 6f                                           ; wire estimate, comparator to mux
cw_evn_n evn_n 0 6f                                           ; wire estimate, comparator to mux
cw_odp_p odp_p 0 6f                                           ; wire estimate, comparator to mux
cw_odp_n odp_n 0 6f                                           ; wire estimate, comparator to mux
cw_odn_p odn_p 0 6f                                           ; wire estimate, comparator to mux
cw_odn_n odn_n 0 6f                                           ; wire estimate, comparator to mux
cw_dep   dep   0 10f                                          ; wire estimate, decision to odd mux and demux
cw_den   den   0 10f                                          ; wire estimate, decision to odd mux and demux
cw_dop   dop   0 10f                                          ; wire estimate, decision to even mux and demux
cw_don   don   0 10f                                          ; wire estimate, decision to even mux and demux

* ------------------------------------------------------------------------------
* Monitor comparator and retimer
* ------------------------------------------------------------------------------
* As in the lane, the monitor's clock comes from the clock pins through a
* follower. The bench leaves out its phase delay, which moves only the
* sampling instant, and the first divider, whose two clock pairs the retimer
* takes from the clock buffer here. The retimer follows the slicer in the
* second half of every 5 GHz cycle, in place of its 1.25 GHz clock, so the
* bench needs no second clock source and the slicer still sees the retimer
* tracking and holding in turn.
xmfol    ckp ckn mckp mckn vbn_slice vcas vcc 0 clk_follower
xcmp_mnt mnt_ip mnt_in mckp mckn mnt_p mnt_n
+ mnt_trim6 mnt_trim5 mnt_trim4 mnt_trim3 mnt_trim2 mnt_trim1 mnt_trim0 mnt_trim6_b mnt_trim5_b mnt_trim4_b mnt_trim3_b mnt_trim2_b mnt_trim1_b mnt_trim0_b
+ thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b
+ vbn_slice vcas vcc 0 comparator
xret_mnt mnt_p mnt_n ck2n ck2p ret_p ret_n vbn_slice vcas vcc 0 cml_latch itail=0.35m
cw_ret_p ret_p 0 8f                                           ; wire estimate, retimer to converter
cw_ret_n ret_n 0 8f                                           ; wire estimate, retimer to converter
