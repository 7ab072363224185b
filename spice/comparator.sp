* ==============================================================================
* comparator.sp  HBT slicer with threshold and trim DACs
* ==============================================================================
.subckt comparator inp inn ckp ckn qp qn trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0
+ thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b vbn vcas vcc gnd

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* The input pair is degenerated so that it stays linear over the whole
* threshold range. Its cascodes have their bases on vcc, which keeps the input
* devices below 1.6 V Vce with L2 inputs and gives the DACs a low-impedance
* entry. MOS junction areas are left at 0 so that the kit computes them from
* w and ng.

* loads
xrlp  vcc      pre_p    gnd      rppd w=1u l=0.85u            ; 290 Ohm, 0.23 V below vcc at balance
xrln  vcc      pre_n    gnd      rppd w=1u l=0.85u

* cascodes
xqcp  pre_p    vcc      cas_p    gnd  npn13G2 Nx=1            ; 0.8 mA with the DAC share, well below peak fT
xqcn  pre_n    vcc      cas_n    gnd  npn13G2 Nx=1

* input pair
xqip  cas_n    inp      emit_p   gnd  npn13G2 Nx=1            ; smallest device, light load on the followers
xqin  cas_p    inn      emit_n   gnd  npn13G2 Nx=1
xrdeg emit_p   emit_n   gnd      rppd w=1u l=3.55u            ; 990 Ohm, 1.8 mS for 2 mV per threshold step
xmtp  emit_p   vbn      gnd      gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=4   ; 0.42 mA, linear to 60 % imbalance at full threshold
xmtn  emit_n   vbn      gnd      gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=4

* ------------------------------------------------------------------------------
* Threshold and trim DACs
* ------------------------------------------------------------------------------
* Each bit steers its binary-weighted current to dac_p (pulls pre_p down, so a
* higher threshold) or to dac_n. The MSB of each code steers the other way,
* which makes the lines differ by (2 code + 1) units. One extra unit always on
* dac_n removes the half step, so code 0 is centred. Switch widths follow the
* bit current, so that every unit source sees about the same drain voltage.

* DAC cascodes
xqdp  cas_p    vcas     dac_p    gnd  npn13G2 Nx=1            ; shields the lv switches from cas_p
xqdn  cas_n    vcas     dac_n    gnd  npn13G2 Nx=1

* Both polarities of every code bit come from the register block, so the
* switches need no inverters of their own and the cell draws nothing from vdd.

* threshold bits, unit 1.8 uA
xsth7p dac_p    thr7_b   thr7_s   gnd  sg13_lv_nmos w=8u l=0.13u             ; 0.23 mA with 0.1 V drop
xsth7n dac_n    thr7     thr7_s   gnd  sg13_lv_nmos w=8u l=0.13u
xith7  thr7_s   vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=128        ; long unit for matching and output resistance
xsth6p dac_p    thr6     thr6_s   gnd  sg13_lv_nmos w=4u l=0.13u
xsth6n dac_n    thr6_b   thr6_s   gnd  sg13_lv_nmos w=4u l=0.13u
xith6  thr6_s   vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=64
xsth5p dac_p    thr5     thr5_s   gnd  sg13_lv_nmos w=2u l=0.13u
xsth5n dac_n    thr5_b   thr5_s   gnd  sg13_lv_nmos w=2u l=0.13u
xith5  thr5_s   vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=32
xsth4p dac_p    thr4     thr4_s   gnd  sg13_lv_nmos w=1u l=0.13u
xsth4n dac_n    thr4_b   thr4_s   gnd  sg13_lv_nmos w=1u l=0.13u
xith4  thr4_s   vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=16
xsth3p dac_p    thr3     thr3_s   gnd  sg13_lv_nmos w=0.5u l=0.13u
xsth3n dac_n    thr3_b   thr3_s   gnd  sg13_lv_nmos w=0.5u l=0.13u
xith3  thr3_s   vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=8
xsth2p dac_p    thr2     thr2_s   gnd  sg13_lv_nmos w=0.5u l=0.13u
xsth2n dac_n    thr2_b   thr2_s   gnd  sg13_lv_nmos w=0.5u l=0.13u
xith2  thr2_s   vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=4
xsth1p dac_p    thr1     thr1_s   gnd  sg13_lv_nmos w=0.5u l=0.13u
xsth1n dac_n    thr1_b   thr1_s   gnd  sg13_lv_nmos w=0.5u l=0.13u
xith1  thr1_s   vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=2
xsth0p dac_p    thr0     thr0_s   gnd  sg13_lv_nmos w=0.5u l=0.13u
xsth0n dac_n    thr0_b   thr0_s   gnd  sg13_lv_nmos w=0.5u l=0.13u
xith0  thr0_s   vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=1
xithc  dac_n    vbn      gnd      gnd  sg13_lv_nmos w=0.35u l=4u m=1         ; half-step centring unit

* trim bits, unit 2.6 uA
* The trim spans about +-190 mV because it cancels the summation node's offset
* at the calibration codes (about 29 mV rms) on top of the comparator's own
* 15 to 20 mV rms.
xstr6p dac_p    trim6_b  trim6_s  gnd  sg13_lv_nmos w=4u l=0.13u
xstr6n dac_n    trim6    trim6_s  gnd  sg13_lv_nmos w=4u l=0.13u
xitr6  trim6_s  vbn      gnd      gnd  sg13_lv_nmos w=0.4u l=3.2u m=64      ; 1.4 threshold units, 3 mV step
xstr5p dac_p    trim5    trim5_s  gnd  sg13_lv_nmos w=2u l=0.13u
xstr5n dac_n    trim5_b  trim5_s  gnd  sg13_lv_nmos w=2u l=0.13u
xitr5  trim5_s  vbn      gnd      gnd  sg13_lv_nmos w=0.4u l=3.2u m=32
xstr4p dac_p    trim4    trim4_s  gnd  sg13_lv_nmos w=1u l=0.13u
xstr4n dac_n    trim4_b  trim4_s  gnd  sg13_lv_nmos w=1u l=0.13u
xitr4  trim4_s  vbn      gnd      gnd  sg13_lv_nmos w=0.4u l=3.2u m=16
xstr3p dac_p    trim3    trim3_s  gnd  sg13_lv_nmos w=0.5u l=0.13u
xstr3n dac_n    trim3_b  trim3_s  gnd  sg13_lv_nmos w=0.5u l=0.13u
xitr3  trim3_s  vbn      gnd      gnd  sg13_lv_nmos w=0.4u l=3.2u m=8
xstr2p dac_p    trim2    trim2_s  gnd  sg13_lv_nmos w=0.5u l=0.13u
xstr2n dac_n    trim2_b  trim2_s  gnd  sg13_lv_nmos w=0.5u l=0.13u
xitr2  trim2_s  vbn      gnd      gnd  sg13_lv_nmos w=0.4u l=3.2u m=4
xstr1p dac_p    trim1    trim1_s  gnd  sg13_lv_nmos w=0.5u l=0.13u
xstr1n dac_n    trim1_b  trim1_s  gnd  sg13_lv_nmos w=0.5u l=0.13u
xitr1  trim1_s  vbn      gnd      gnd  sg13_lv_nmos w=0.4u l=3.2u m=2
xstr0p dac_p    trim0    trim0_s  gnd  sg13_lv_nmos w=0.5u l=0.13u
xstr0n dac_n    trim0_b  trim0_s  gnd  sg13_lv_nmos w=0.5u l=0.13u
xitr0  trim0_s  vbn      gnd      gnd  sg13_lv_nmos w=0.4u l=3.2u m=1
xitrc  dac_n    vbn      gnd      gnd  sg13_lv_nmos w=0.4u l=3.2u m=1         ; half-step centring unit

* ------------------------------------------------------------------------------
* Master latch
* ------------------------------------------------------------------------------
* Tracks while ckn is high and holds from the rising edge of ckp - ckn. The low
* load resistance lets it settle from a 140 mV bit to a few mV of the next one
* within half a UI.

xrmp  vcc      mas_p    gnd      rppd w=1u l=1.0u             ; 330 Ohm, 12 ps with the slave and dummy load
xrmn  vcc      mas_n    gnd      rppd w=1u l=1.0u
xqmdp mas_n    pre_p    mas_data gnd  npn13G2 Nx=1
xqmdn mas_p    pre_n    mas_data gnd  npn13G2 Nx=1
xqmhp mas_n    mas_p    mas_hold gnd  npn13G2 Nx=1
xqmhn mas_p    mas_n    mas_hold gnd  npn13G2 Nx=1
xqmct mas_data ckn      mas_tail gnd  npn13G2 Nx=1
xqmch mas_hold ckp      mas_tail gnd  npn13G2 Nx=1
xmmt  mas_tail vbn      gnd      gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=5   ; 0.53 mA, 0.17 V swing still switches the slave

* ------------------------------------------------------------------------------
* Slave latch
* ------------------------------------------------------------------------------
* Transparent while ckp is high, so qp and qn change only after a rising edge.

xrsp  vcc      qp       gnd      rppd w=1u l=1.65u            ; 500 Ohm, L1 swing at 0.53 mA
xrsn  vcc      qn       gnd      rppd w=1u l=1.65u
xqsdp qn       mas_p    sla_data gnd  npn13G2 Nx=1
xqsdn qp       mas_n    sla_data gnd  npn13G2 Nx=1
xqshp qn       qp       sla_hold gnd  npn13G2 Nx=1
xqshn qp       qn       sla_hold gnd  npn13G2 Nx=1
xqsct sla_data ckp      sla_tail gnd  npn13G2 Nx=1
xqsch sla_hold ckn      sla_tail gnd  npn13G2 Nx=1
xmst  sla_tail vbn      gnd      gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=5   ; 0.53 mA, drives the mux and 20 fF

* kickback neutralisation
* When the slave turns transparent its outputs swing through the Cbc of its
* data pair into the deciding master, which gave about 14 mV of hysteresis.
* Dummy devices with base and emitter tied give an equal and opposite Cbc.
xqnp  qp       mas_p    mas_p    gnd  npn13G2 Nx=1            ; matches the slave data device
xqnn  qn       mas_n    mas_n    gnd  npn13G2 Nx=1

* output wiring
cwqp  qp       gnd      20f                                   ; wire estimate, route to the DFE mux
cwqn  qn       gnd      20f                                   ; wire estimate, route to the DFE mux

.ends comparator
