* ==============================================================================
* bias.sp  group tail lines and cascode base line from 100 uA
* ==============================================================================
.subckt bias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv
+ vcas vcc vdd gnd

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Every tail in the slice is a multiple of the unit NMOS (4/0.5 um, two fingers)
* at 100 uA. The reference unit and the sink that feeds the PMOS side are both
* cascoded from ncas, so they see the same Vds although pgate moves by 0.2 V
* over the corners. Without the cascodes that alone moves the tails by up to 5 %.
xrin   iref         vref         gnd                       rppd w=2u l=0.5u                               ; 100 Ohm entry, no DC error at 100 uA
xmref  ref_source   vref         gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2                  ; reference unit, 100 uA
xmrcas vref         ncas         ref_source   gnd          sg13_lv_nmos w=4u l=0.5u ng=2 m=4              ; quarter density, low Vdsat under vref
xmsink sink_source  vref         gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2 m=6              ; 0.6 mA, sets how fast pgate settles
xmscas pgate        ncas         sink_source  gnd          sg13_lv_nmos w=4u l=0.5u ng=2 m=24             ; density of xmrcas

* NMOS cascode gate
xrntop vcc          ncas         gnd                       rppd w=1u l=61u                                ; about 16 kOhm, 100 uA from vcc
xmncas ncas         ncas         ncas_source  gnd          sg13_lv_nmos w=4u l=0.5u ng=2 m=4              ; same density as the cascodes
xrnbot ncas_source  gnd          gnd                       rppd w=1u l=12u                                ; about 3.2 kOhm, 0.33 V under both cascodes

* ------------------------------------------------------------------------------
* PMOS mirror from vdd
* ------------------------------------------------------------------------------
* The mirror devices are cascoded on both sides, so every output copies the
* 0.6 mA side at the same Vsd. An uncascoded output sees vdd - vbn, which runs
* from 0.51 V (slow) to 0.74 V (fast) and moves the tails by up to 2 % more.
xpdio  pmirror      pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4 m=6             ; 100 uA a unit at low Vdsat, 0.51 V headroom at slow
xpdcas pgate        pcas         pmirror      vdd          sg13_lv_pmos w=10u l=0.25u ng=2 m=6            ; short cascode, little gate on pcas

* pgate starts from the split between this capacitor and the PMOS gates as vdd
* ramps, which lands it close to its final value. A larger capacitor holds it
* low, overdrives every line and adds several ns of settling.
xcpg   pgate        gnd                                    cap_cmim w=28u l=28u                           ; 1.2 pF against about 2.5 pF of PMOS gate

* PMOS cascode gate, vdd/10
* The divider is also split capacitively in the same ratio (the cascode gates
* make up most of the upper part), so pcas follows vdd from the first ramp.
xrptop vdd          pcas         gnd                       rppd w=1u l=84u                                ; about 21.6 kOhm, 50 uA
xrpbot pcas         gnd          gnd                       rppd w=1u l=9u                                 ; about 2.4 kOhm
xcpcas pcas         gnd                                    cap_cmim w=46u l=46u                           ; 3.2 pF, nine times the cascode coupling

* ------------------------------------------------------------------------------
* Group lines
* ------------------------------------------------------------------------------
* Each group's current enters its own diode, placed with the group, so a ground
* drop inside one group moves no other group's tails. Every diode runs N units
* at N x 100 uA, sized so that the diode alone pulls its line back within 1 %
* in a few ns once the start-up boost below has let go.
*
* Every diode is a plain diode, so its drain sits at the unit's own Vgs. The
* cascode base line below puts every cascoded tail's drain at that same
* voltage at every corner.

* front end, 128 um2 of gate
xpfr   front_mirror pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4                 ; 100 uA
xkfr   vbn_front    pcas         front_mirror vdd          sg13_lv_pmos w=10u l=0.25u ng=2                ; cascode, density of xpdcas
xdfr   vbn_front    vbn_front    gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2                  ; N units at N x 100 uA
xcfr   vbn_front    gnd                                    cap_cmim w=20u l=20u                           ; 0.6 pF against tail kick-back

* canceller, about 1050 um2, mostly tail and weight DAC units
xpca   canc_mirror  pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4 m=5             ; 500 uA
xkca   vbn_canc     pcas         canc_mirror  vdd          sg13_lv_pmos w=10u l=0.25u ng=2 m=5            ; cascode, density of xpdcas
xdca   vbn_canc     vbn_canc     gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2 m=5              ; N units at N x 100 uA

* summation node and victim weight DAC, 336 um2
xpsu   sum_mirror   pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4 m=2             ; 200 uA
xksu   vbn_sum      pcas         sum_mirror   vdd          sg13_lv_pmos w=10u l=0.25u ng=2 m=2            ; cascode, density of xpdcas
xdsu   vbn_sum      vbn_sum      gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2 m=2              ; N units at N x 100 uA

* clock buffer, 88 um2
xpck   clk_mirror   pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4                 ; 100 uA
xkck   vbn_clk      pcas         clk_mirror   vdd          sg13_lv_pmos w=10u l=0.25u ng=2                ; cascode, density of xpdcas
xdck   vbn_clk      vbn_clk      gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2                  ; N units at N x 100 uA
xcck   vbn_clk      gnd                                    cap_cmim w=20u l=20u                           ; 0.6 pF against tail kick-back

* five comparators, DFE and monitor path, 2713 um2
* The comparators' long DAC units carry most of this gate, about 22 pF, and the
* diode's time constant (C/gm) sets the last part of the line's settling, so it
* takes 10 units.
xpsl   slice_mirror pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4 m=10            ; 1 mA
xksl   vbn_slice    pcas         slice_mirror vdd          sg13_lv_pmos w=10u l=0.25u ng=2 m=10           ; cascode, density of xpdcas
xdsl   vbn_slice    vbn_slice    gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2 m=10             ; N units at N x 100 uA

* HBT demultiplexer and dividers, 210 um2
xpdm   demux_mirror pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4                 ; 100 uA
xkdm   vbn_demux    pcas         demux_mirror vdd          sg13_lv_pmos w=10u l=0.25u ng=2                ; cascode, density of xpdcas
xddm   vbn_demux    vbn_demux    gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2                  ; N units at N x 100 uA

* converters, 14 um2
xpcv   conv_mirror  pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4                 ; 100 uA
xkcv   vbn_conv     pcas         conv_mirror  vdd          sg13_lv_pmos w=10u l=0.25u ng=2                ; cascode, density of xpdcas
xdcv   vbn_conv     vbn_conv     gnd          gnd          sg13_lv_nmos w=1u l=0.5u m=4                   ; the converters' 1 um finger, 100 uA
xccv   vbn_conv     gnd                                    cap_cmim w=20u l=20u                           ; 0.6 pF against tail kick-back

* ------------------------------------------------------------------------------
* Start-up boost
* ------------------------------------------------------------------------------
* Each line has a sense unit, a quarter-width NMOS on the line, against a 16 uA
* PMOS copy. While the line is more than about 55 mV below its final value the
* sense node is high, the inverter turns the boost PMOS on, and the line is
* charged from vdd at about 0.1 V/ns. Above that the boost is off and draws
* only leakage, so the diode sets the final value. The boost ends on the
* line's own level, not on a time, so a longer or shorter power-up changes
* nothing.

* front end
xqfr   front_sense  vbn_front    gnd          gnd          sg13_lv_nmos w=1u l=0.5u                       ; sense unit, unit density and length
xrfr   front_sense  pgate        vdd          vdd          sg13_lv_pmos w=3.2u l=0.5u                     ; 16 uA, sets the threshold
xnfr   front_boost  front_sense  gnd          gnd          sg13_lv_nmos w=0.5u l=0.13u                    ; inverter, turns the boost on
xifr   front_boost  front_sense  vdd          vdd          sg13_lv_pmos w=1u l=0.13u                      ; inverter, holds the boost off
xbfr   vbn_front    front_boost  vdd          vdd          sg13_lv_pmos w=1.5u l=0.13u                    ; boost, about 0.6 um a pF of line

* canceller
xqca   canc_sense   vbn_canc     gnd          gnd          sg13_lv_nmos w=1u l=0.5u                       ; sense unit, as xqfr
xrca   canc_sense   pgate        vdd          vdd          sg13_lv_pmos w=3.2u l=0.5u                     ; threshold, as xrfr
xnca   canc_boost   canc_sense   gnd          gnd          sg13_lv_nmos w=0.5u l=0.13u                    ; inverter, turns the boost on
xica   canc_boost   canc_sense   vdd          vdd          sg13_lv_pmos w=1u l=0.13u                      ; inverter, holds the boost off
xbca   vbn_canc     canc_boost   vdd          vdd          sg13_lv_pmos w=7u l=0.13u                      ; boost, about 11 pF of line

* summation node
xqsu   sum_sense    vbn_sum      gnd          gnd          sg13_lv_nmos w=1u l=0.5u                       ; sense unit, as xqfr
xrsu   sum_sense    pgate        vdd          vdd          sg13_lv_pmos w=3.2u l=0.5u                     ; threshold, as xrfr
xnsu   sum_boost    sum_sense    gnd          gnd          sg13_lv_nmos w=0.5u l=0.13u                    ; inverter, turns the boost on
xisu   sum_boost    sum_sense    vdd          vdd          sg13_lv_pmos w=1u l=0.13u                      ; inverter, holds the boost off
xbsu   vbn_sum      sum_boost    vdd          vdd          sg13_lv_pmos w=2u l=0.13u                      ; boost, about 3 pF of line

* clock buffer
xqck   clk_sense    vbn_clk      gnd          gnd          sg13_lv_nmos w=1u l=0.5u                       ; sense unit, as xqfr
xrck   clk_sense    pgate        vdd          vdd          sg13_lv_pmos w=3.2u l=0.5u                     ; threshold, as xrfr
xnck   clk_boost    clk_sense    gnd          gnd          sg13_lv_nmos w=0.5u l=0.13u                    ; inverter, turns the boost on
xick   clk_boost    clk_sense    vdd          vdd          sg13_lv_pmos w=1u l=0.13u                      ; inverter, holds the boost off
xbck   vbn_clk      clk_boost    vdd          vdd          sg13_lv_pmos w=1u l=0.13u                      ; boost, about 1.4 pF of line

* comparators
xqsl   slice_sense  vbn_slice    gnd          gnd          sg13_lv_nmos w=1u l=0.5u                       ; sense unit, as xqfr
xrsl   slice_sense  pgate        vdd          vdd          sg13_lv_pmos w=3.2u l=0.5u                     ; threshold, as xrfr
xnsl   slice_boost  slice_sense  gnd          gnd          sg13_lv_nmos w=0.5u l=0.13u                    ; inverter, turns the boost on
xisl   slice_boost  slice_sense  vdd          vdd          sg13_lv_pmos w=1u l=0.13u                      ; inverter, holds the boost off
xbsl   vbn_slice    slice_boost  vdd          vdd          sg13_lv_pmos w=14u l=0.13u                     ; boost, about 24 pF of line

* HBT demultiplexer
xqdm   demux_sense  vbn_demux    gnd          gnd          sg13_lv_nmos w=1u l=0.5u                       ; sense unit, as xqfr
xrdm   demux_sense  pgate        vdd          vdd          sg13_lv_pmos w=3.2u l=0.5u                     ; threshold, as xrfr
xndm   demux_boost  demux_sense  gnd          gnd          sg13_lv_nmos w=0.5u l=0.13u                    ; inverter, turns the boost on
xidm   demux_boost  demux_sense  vdd          vdd          sg13_lv_pmos w=1u l=0.13u                      ; inverter, holds the boost off
xbdm   vbn_demux    demux_boost  vdd          vdd          sg13_lv_pmos w=1.2u l=0.13u                    ; boost, about 2 pF of line

* converters
xqcv   conv_sense   vbn_conv     gnd          gnd          sg13_lv_nmos w=1u l=0.5u                       ; sense unit, as xqfr
xrcv   conv_sense   pgate        vdd          vdd          sg13_lv_pmos w=3.2u l=0.5u                     ; threshold, as xrfr
xncv   conv_boost   conv_sense   gnd          gnd          sg13_lv_nmos w=0.5u l=0.13u                    ; inverter, turns the boost on
xicv   conv_boost   conv_sense   vdd          vdd          sg13_lv_pmos w=1u l=0.13u                      ; inverter, holds the boost off
xbcv   vbn_conv     conv_boost   vdd          vdd          sg13_lv_pmos w=0.5u l=0.13u                    ; boost, about 0.8 pF of line

* ------------------------------------------------------------------------------
* Cascode base line
* ------------------------------------------------------------------------------
* vcas is one npn Vbe at 300 uA in Nx=1, close to the delay cells' 400 uA and
* inside the 0.2 to 1 mA that the blocks' cascodes run, above one unit Vgs at
* 100 uA. A cascode's emitter, and so its tail's drain, then sits at the
* group diode's drain to within the Vbe step between densities (about 24 mV
* for a factor 2.5). The npn's current comes from vcc through a resistor and
* moves by about a quarter over the corners, so half of the diode's current
* comes from the PMOS mirror instead. That halves the spread at the diode and
* keeps its Vgs within a few mV of the group diodes'. The stack drives the
* cascode bases directly, and their base current takes a few tens of uA from
* the resistor's share.
xrtop  vcc          vcas         gnd                       rppd w=1u l=13u                                ; about 3.5 kOhm, 300 uA at tt
xqd    vcas         vcas         vcas_drain   gnd          npn13G2 Nx=1                                   ; near the cascodes' density
xpvc   vcas_mirror  pgate        vdd          vdd          sg13_lv_pmos w=20u l=0.5u ng=4 m=3             ; 300 uA, the exact half
xkvc   vcas_drain   pcas         vcas_mirror  vdd          sg13_lv_pmos w=10u l=0.25u ng=2 m=3            ; cascode, density of xpdcas
xmd    vcas_drain   vcas_drain   gnd          gnd          sg13_lv_nmos w=4u l=0.5u ng=2 m=6              ; unit density, so its Vgs is the diodes'
xccas  vcas         gnd                                    cap_cmim w=28u l=28u                           ; 1.2 pF against base kick-back

.ends bias
