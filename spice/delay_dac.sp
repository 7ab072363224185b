* ==============================================================================
* delay_dac.sp  7-bit tuning voltage for the delay cells
* ==============================================================================
.subckt delay_dac code6 code5 code4 code3 code2 code1 code0 vtune vbn vcas vcc vdd gnd

* output divider
* vtune sits 0.14 vcc below vcc at code 0, where the varactors are near their
* minimum, and the code current adds up to 0.8 V more at tt. Both resistors
* are rppd, so the floor does not move with sheet resistance.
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

* unit current reference
* The LSB unit is set by vcc across an rppd resistor, not by vbn, so the span
* (code current times xrtop) does not move with sheet resistance. With units
* from vbn the span followed the cells' own load resistance, which gave the
* slow corner the most tuning and the fast passives the least. The units have
* a quarter of the former gate area, so that this 70 uA reference charges
* their gates within the lane's 15 ns operating point. The vbn port is unused
* and kept for the callers.
xrref vcc  unit gnd rppd w=0.5u l=53u                          ; 27 kOhm, about 70 uA
xmref unit unit gnd gnd sg13_lv_nmos w=0.3u l=1.35u m=16       ; 16 LSB units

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
xu6 d6 unit gnd gnd sg13_lv_nmos w=0.3u l=1.35u m=64               ; LSB unit, about 4.4 uA
xu5 d5 unit gnd gnd sg13_lv_nmos w=0.3u l=1.35u m=32
xu4 d4 unit gnd gnd sg13_lv_nmos w=0.3u l=1.35u m=16
xu3 d3 unit gnd gnd sg13_lv_nmos w=0.3u l=1.35u m=8
xu2 d2 unit gnd gnd sg13_lv_nmos w=0.3u l=1.35u m=4
xu1 d1 unit gnd gnd sg13_lv_nmos w=0.3u l=1.35u m=2
xu0 d0 unit gnd gnd sg13_lv_nmos w=0.3u l=1.35u m=1

.ends delay_dac
