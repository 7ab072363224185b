* ==============================================================================
* ctle.sp  degenerated-HBT linear equaliser, four peaking codes
* ==============================================================================
.subckt ctle inp inn outp outn peak1 peak0 vbn vcas vcc vdd gnd
.param scale=1
.param k={4/scale}

* Every device is built from k = 4/scale units, so a replica at scale 2 or 4
* keeps the current density and every RC product of the full cell. MOS
* junction areas are left to the kit model (as/ad at 0).

* loads
xrlp  vcc   outp  gnd  rppd w=2u l=2.1u m={k}                 ; 77 Ohm, 0.25 V drop at 3.2 mA
xrln  vcc   outn  gnd  rppd w=2u l=2.1u m={k}

* input pair
xq1   outn  inp   e1   gnd  npn13G2 Nx={k}                    ; 0.8 mA per emitter keeps ohmic re low
xq2   outp  inn   e2   gnd  npn13G2 Nx={k}

* degeneration
xrs   e1    e2    gnd  rppd w=2u l=3.25u m={k}                ; 115 Ohm sets 0 dB at DC
xcf   e1    e2    cap_cmim w=8u l=8u m={k}                     ; 0.38 pF, code 0 peaking

* ------------------------------------------------------------------------------
* Switched degeneration capacitors
* ------------------------------------------------------------------------------
* Each branch is split into two capacitors with the switch between their lower
* plates. The switch then sits at the differential midpoint near ground and
* never sees the 1.4 V emitter level. Branch a is on for codes 1 to 3, branch b
* for codes 2 and 3, branch c for code 3 alone, which gives the wider last step
* without a decoder.
*
* The lower plates rest at ground. At power-up they follow the emitters to
* about 0.9 V and hold the switches off until they discharge, so the DC path
* of each plate is scaled with its capacitor for a time constant under 4 ns.
* With 13.6 kOhm on branch c the peaking took over 100 ns to come in.

* branch a, peak0 or peak1
xcap  e1    pa    cap_cmim w=5.8u l=5.8u m={k}                 ; 0.2 pF per side
xcan  e2    na    cap_cmim w=5.8u l=5.8u m={k}
xsa0  pa    peak0 na   gnd  sg13_lv_nmos w=16u l=0.13u ng=4 m={k}
xsa1  pa    peak1 na   gnd  sg13_lv_nmos w=16u l=0.13u ng=4 m={k}
xrap  pa    gnd   gnd  rhigh w=0.5u l=5u m={k}                 ; DC path for the floating plates
xran  na    gnd   gnd  rhigh w=0.5u l=5u m={k}

* branch b, peak1
xcbp  e1    pb    cap_cmim w=9.5u l=9.5u m={k}                 ; 0.54 pF per side
xcbn  e2    nb    cap_cmim w=9.5u l=9.5u m={k}
xsb   pb    peak1 nb   gnd  sg13_lv_nmos w=20u l=0.13u ng=4 m={k}
xrbp  pb    gnd   gnd  rhigh w=0.5u l=5u m={k}                 ; as xrap, 1.8 ns with 0.54 pF
xrbn  nb    gnd   gnd  rhigh w=0.5u l=5u m={k}

* branch c, peak1 and peak0
xccp  e1    pc    cap_cmim w=21u l=21u m={k}                   ; 2.6 pF per side
xccn  e2    nc    cap_cmim w=21u l=21u m={k}
xsc1  pc    peak1 mc   gnd  sg13_lv_nmos w=64u l=0.13u ng=16 m={k} ; 4 Ohm each, small beside 2.6 pF at 5 GHz
xsc0  mc    peak0 nc   gnd  sg13_lv_nmos w=64u l=0.13u ng=16 m={k}
xrcp  pc    gnd   gnd  rhigh w=0.5u l=2u m={k}                 ; 1.5 kOhm, plates settle in 4 ns
xrcn  nc    gnd   gnd  rhigh w=0.5u l=2u m={k}

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
xqc1  e1    vcas  t1   gnd  npn13G2 Nx={k}                    ; shields the tail from the 1.4 V emitters
xqc2  e2    vcas  t2   gnd  npn13G2 Nx={k}
xmt1  t1    vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m={32/scale} ; 3.2 mA
xmt2  t2    vbn   gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m={32/scale}

.ends ctle
