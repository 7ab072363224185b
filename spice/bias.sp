* ==============================================================================
* bias.sp  tail gate and cascode base lines from 100 uA
* ==============================================================================
.subckt bias iref vbn vcas vcc vdd gnd

* tail gate line
* The reference current enters a unit NMOS diode. Every tail in the slice is a
* multiple of this device, so the gate voltage alone carries the current.
xmref vbn vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2        ; unit tail, 100 uA at Vgs about 0.56 V
xrin iref vbn gnd rppd w=2u l=0.5u                          ; 100 Ohm entry, no DC error at 100 uA
xcbn vbn gnd cap_cmim w=20u l=20u                           ; 0.6 pF holds the line against tail kick-back

* cascode base line
* vcas sits one Vbe and one unit Vgs above ground, so an npn cascode over a
* unit-density tail leaves its NMOS drain near 0.5 V at every corner.
xrtop vcc nstack gnd rppd w=1u l=26u                        ; about 7 kOhm, 130 uA into the stack at tt
xqd1 nstack nstack nmid gnd npn13G2 Nx=1                     ; first Vbe of the stack
xqd2 nmid nmid ngate gnd npn13G2 Nx=1                        ; Vbe the follower gives back
xmd ngate ngate gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2       ; unit Vgs reference
xqf vcc nstack vcas gnd npn13G2 Nx=1                         ; follower drives every cascode base
xrpd vcas gnd gnd rppd w=1u l=14u                            ; about 3.7 kOhm, 0.35 mA follower bias
xccas vcas gnd cap_cmim w=20u l=20u                          ; 0.6 pF decoupling

.ends bias
