* ==============================================================================
* weight_dac.sp  sign-magnitude control pair for a VGA quad
* ==============================================================================
.subckt weight_dac sign code4 code3 code2 code1 code0 ctlp ctln vbn vcas vcc vdd gnd
* MOS junction areas are left to the kit model (as/ad from w and ng).

* ------------------------------------------------------------------------------
* code inverters
* ------------------------------------------------------------------------------
xisn  signb sign  gnd gnd sg13_lv_nmos w=0.3u l=0.13u       ; static pins, minimum devices
xisp  signb sign  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi4n  bar4  code4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xi4p  bar4  code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi3n  bar3  code3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xi3p  bar3  code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n  bar2  code2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xi2p  bar2  code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n  bar1  code1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xi1p  bar1  code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi0n  bar0  code0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xi0p  bar0  code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* binary half cells
* ------------------------------------------------------------------------------
* Every bit is two equal halves. A set bit sends both halves to the signed
* node; a clear bit sends one half to each side, so the load current and the
* output common mode stay the same for every code.
xsa4  a4 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=16          ; 16 units of 2.5 uA, 31 units a side in all
xsb4  b4 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=16
xsa3  a3 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=8
xsb3  b3 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=8
xsa2  a2 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=4
xsb2  b2 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=4
xsa1  a1 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=2
xsb1  b1 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=2
xsa0  a0 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=1          ; long unit for ratio accuracy at 1/40 of tail density
xsb0  b0 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=1

* bit switches
xwa4  signed code4 a4 gnd sg13_lv_nmos w=1u l=0.13u m=4      ; width follows the bit current, drop under 50 mV
xya4  ep     bar4  a4 gnd sg13_lv_nmos w=1u l=0.13u m=4
xwb4  signed code4 b4 gnd sg13_lv_nmos w=1u l=0.13u m=4
xyb4  en     bar4  b4 gnd sg13_lv_nmos w=1u l=0.13u m=4
xwa3  signed code3 a3 gnd sg13_lv_nmos w=1u l=0.13u m=2
xya3  ep     bar3  a3 gnd sg13_lv_nmos w=1u l=0.13u m=2
xwb3  signed code3 b3 gnd sg13_lv_nmos w=1u l=0.13u m=2
xyb3  en     bar3  b3 gnd sg13_lv_nmos w=1u l=0.13u m=2
xwa2  signed code2 a2 gnd sg13_lv_nmos w=1u l=0.13u
xya2  ep     bar2  a2 gnd sg13_lv_nmos w=1u l=0.13u
xwb2  signed code2 b2 gnd sg13_lv_nmos w=1u l=0.13u
xyb2  en     bar2  b2 gnd sg13_lv_nmos w=1u l=0.13u
xwa1  signed code1 a1 gnd sg13_lv_nmos w=0.5u l=0.13u
xya1  ep     bar1  a1 gnd sg13_lv_nmos w=0.5u l=0.13u
xwb1  signed code1 b1 gnd sg13_lv_nmos w=0.5u l=0.13u
xyb1  en     bar1  b1 gnd sg13_lv_nmos w=0.5u l=0.13u
xwa0  signed code0 a0 gnd sg13_lv_nmos w=0.5u l=0.13u
xya0  ep     bar0  a0 gnd sg13_lv_nmos w=0.5u l=0.13u
xwb0  signed code0 b0 gnd sg13_lv_nmos w=0.5u l=0.13u
xyb0  en     bar0  b0 gnd sg13_lv_nmos w=0.5u l=0.13u

* cascode bleeds
* At full scale one cascode carries no code current, and its emitter would
* float up to 1.4 V over the off switches. One unit on each side keeps it on.
xbp   ep vbn gnd gnd sg13_lv_nmos w=0.5u l=4u                ; 2.5 uA holds the idle emitter near 1.05 V
xbn   en vbn gnd gnd sg13_lv_nmos w=0.5u l=4u

* sign switches
* A positive code pulls ctln down, so ctlp rises above ctln.
xsgn  en signb signed gnd sg13_lv_nmos w=2u l=0.13u m=4      ; whole 160 uA with a small drop
xsgp  ep sign  signed gnd sg13_lv_nmos w=2u l=0.13u m=4

* ------------------------------------------------------------------------------
* cascodes and loads
* ------------------------------------------------------------------------------
* The cascode base comes from a vcc divider rather than vcas. On vcas the
* cascode would see about 1.8 V across it at the fast corner.
xrtop vcc   nbase gnd rhigh w=0.5u l=12u                    ; about 39 kOhm
xrbot nbase gnd   gnd rhigh w=0.5u l=26u                    ; about 85 kOhm, base near 0.68 vcc
xcb   nbase gnd   cap_cmim w=10u l=10u                      ; quiets the base against switching
xqn   ctln  nbase en gnd npn13G2 Nx=1                       ; 160 uA at most, low density is fine
xqp   ctlp  nbase ep gnd npn13G2 Nx=1
xrcm  vcc   top   gnd rppd w=1u l=5.2u                      ; common drop sets the output near vcc - 0.3 V
xrlp  top   ctlp  gnd rppd w=1u l=3.4u                      ; about 0.95 kOhm, full scale near 0.15 V
xrln  top   ctln  gnd rppd w=1u l=3.4u
.ends weight_dac
