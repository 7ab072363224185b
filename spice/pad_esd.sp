* ==============================================================================
* pad_esd.sp  receive pad with kit ESD diodes
* ==============================================================================
.subckt pad_esd pad core vcc gnd

* pad
xcpad pad gnd cap_cmim w=11.5u l=11.5u     ; 200 fF bond pad to substrate, the kit bondpad model is empty

* primary protection
xdup vcc pad gnd diodevdd_2kv              ; pad to vcc, 2 kV HBM, about 28 fF at the line common mode
xddown vcc pad gnd diodevss_2kv            ; gnd to pad, 2 kV HBM, about 21 fF reverse biased

* route to the termination
* No secondary clamp or series resistor: at 10 Gb/s any resistance here forms a
* pole with the pad and adds to the 50 Ohm legs. The kit resistor only stands
* for the top-metal run and keeps pad and core separate nodes.
xroute pad core gnd rsil w=10u l=0.5u       ; 1.25 Ohm, about 60 um of top metal from pad to termination
cw_core core gnd 10f                       ; wire estimate, 40 um from the termination to the CTLE input

.ends pad_esd
