* ==============================================================================
* comparator_standin.sp  preamp and two latches in place of the comparator
* ==============================================================================
* Used by the DFE timing bench until spice/comparator.sp is listed in its
* cells. Trim pins are ignored. The threshold is a two's-complement current
* drawn from the emitters of a degenerated preamp, about 2.4 mV per code.
.subckt comparator inp inn ckp ckn qp qn trim5 trim4 trim3 trim2 trim1 trim0
+ thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 vbn vcas vcc vdd gnd

* preamp
xrp vcc pp gnd rppd w=2u l=3.6u                         ; 500 Ohm, L1 common mode at 0.3 mA a side
xrn vcc pn gnd rppd w=2u l=3.6u
xq1 pn inp e1 gnd npn13G2 Nx=1                           ; L2 input
xq2 pp inn e2 gnd npn13G2 Nx=1
xrdeg e1 e2 gnd rppd w=1u l=7.4u                         ; 2 kOhm, sets the threshold scale
xm1 e1 vbn gnd gnd sg13_lv_nmos w=12u l=0.5u ng=6
xm2 e2 vbn gnd gnd sg13_lv_nmos w=12u l=0.5u ng=6

* threshold current
xs0 e2 thr0 n0 gnd sg13_lv_nmos w=1u l=0.13u
xs1 e2 thr1 n1 gnd sg13_lv_nmos w=1u l=0.13u
xs2 e2 thr2 n2 gnd sg13_lv_nmos w=1u l=0.13u
xs3 e2 thr3 n3 gnd sg13_lv_nmos w=1u l=0.13u
xs4 e2 thr4 n4 gnd sg13_lv_nmos w=1u l=0.13u
xs5 e2 thr5 n5 gnd sg13_lv_nmos w=1u l=0.13u
xs6 e2 thr6 n6 gnd sg13_lv_nmos w=2u l=0.13u
xs7 e1 thr7 n7 gnd sg13_lv_nmos w=4u l=0.13u
xi0 n0 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=1
xi1 n1 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=2
xi2 n2 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=4
xi3 n3 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=8
xi4 n4 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=16
xi5 n5 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=32
xi6 n6 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=64
xi7 n7 vbn gnd gnd sg13_lv_nmos w=0.5u l=4u m=128

* master, transparent while ck low
xmaster pp pn ckn ckp mp mn vbn vcas vcc gnd cml_latch itail=0.6m

* slave, transparent while ck high
xslave mp mn ckp ckn qp qn vbn vcas vcc gnd cml_latch itail=1m
.ends comparator
