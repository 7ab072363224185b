* ==============================================================================
* delay_dac.sp  7-bit tuning voltage for the delay cells
* ==============================================================================
.subckt delay_dac code6 code5 code4 code3 code2 code1 code0 vtune vbn vcas vcc vdd gnd

* output divider
* vtune sits 0.14 vcc below vcc at code 0, where the varactors are near their
* minimum, and the code current adds up to 0.81 V more. Both resistors are
* rppd, so the floor and the span do not move with sheet resistance.
* The divider is low enough in impedance that vtune settles with its 1.4 pF
* of varactors in about 2 ns. At four times these values it took 9 ns, longer
* than the lane's operating point, and the delay drifted by about 18 ps
* through the compared bits.
xrtop vcc vtune gnd rppd w=4u l=25u                            ; 1.65 kOhm, sets the code span
xrbot vtune gnd gnd rppd w=2u l=77u                            ; 10 kOhm, sets the floor
xcdec vtune vcc cap_cmim w=20u l=20u                           ; 0.6 pF, vtune follows vcc ripple

* code current cascode
* Its base sits at 0.6 vcc, so the emitter moves up with vcc. That keeps Vce
* under 1.6 V at code 0 on the fast corner and leaves the lv switches below
* the emitter about 0.4 V of gate drive on the slow corner.
xrbt vcc  base gnd rhigh w=1u l=14u                            ; 20 kOhm
xrbb base gnd  gnd rhigh w=1u l=22u                            ; 30 kOhm, 50 uA in the divider
xcb  base gnd  cap_cmim w=10u l=10u                            ; 0.15 pF
xqc vtune base sum gnd npn13G2 Nx=1                            ; shields the lv switches from vtune

* binary current sources
* Every bit is built from one LSB unit repeated, so the weights are exact ratios.
* The switches sit on the drain side, where their drop only eats headroom.
xsw6 sum code6 d6 gnd sg13_lv_nmos w=2u l=0.13u m=16          ; switch, sized with the weight
xsw5 sum code5 d5 gnd sg13_lv_nmos w=2u l=0.13u m=8
xsw4 sum code4 d4 gnd sg13_lv_nmos w=2u l=0.13u m=4
xsw3 sum code3 d3 gnd sg13_lv_nmos w=2u l=0.13u m=2
xsw2 sum code2 d2 gnd sg13_lv_nmos w=2u l=0.13u m=1
xsw1 sum code1 d1 gnd sg13_lv_nmos w=2u l=0.13u m=1
xsw0 sum code0 d0 gnd sg13_lv_nmos w=2u l=0.13u m=1
xu6 d6 vbn gnd gnd sg13_lv_nmos w=0.6u l=2.7u m=64                ; LSB unit, about 4.4 uA in less gate area than four 1.1 uA units
xu5 d5 vbn gnd gnd sg13_lv_nmos w=0.6u l=2.7u m=32
xu4 d4 vbn gnd gnd sg13_lv_nmos w=0.6u l=2.7u m=16
xu3 d3 vbn gnd gnd sg13_lv_nmos w=0.6u l=2.7u m=8
xu2 d2 vbn gnd gnd sg13_lv_nmos w=0.6u l=2.7u m=4
xu1 d1 vbn gnd gnd sg13_lv_nmos w=0.6u l=2.7u m=2
xu0 d0 vbn gnd gnd sg13_lv_nmos w=0.6u l=2.7u m=1

.ends delay_dac
