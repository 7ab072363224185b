* ==============================================================================
* slicer_preamps.sp  comparator preamps as the summation node's load
* ==============================================================================
* The lane loads the summation output with the five comparators' inputs and
* nothing else. Their input devices see a cascode emitter at the collector
* and the degenerated tails at the emitter, so a copy of the preamp presents
* the same load. The latches behind the cascodes do not reach the input.
.subckt slicer_input inp inn vbn vcc gnd
xrlp  vcc    pre_p  gnd    rppd w=1u l=0.85u                       ; preamp load
xrln  vcc    pre_n  gnd    rppd w=1u l=0.85u
xqcp  pre_p  vcc    cas_p  gnd  npn13G2 Nx=1                       ; preamp cascode
xqcn  pre_n  vcc    cas_n  gnd  npn13G2 Nx=1
xqip  cas_n  inp    emit_p gnd  npn13G2 Nx=1                       ; input pair
xqin  cas_p  inn    emit_n gnd  npn13G2 Nx=1
xrdeg emit_p emit_n gnd    rppd w=1u l=3.55u                       ; degeneration
xmtp  emit_p vbn    gnd    gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=4  ; tails
xmtn  emit_n vbn    gnd    gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=4
.ends slicer_input
xsl1 slp sln vbn_slice vcc 0 slicer_input
xsl2 slp sln vbn_slice vcc 0 slicer_input
xsl3 slp sln vbn_slice vcc 0 slicer_input
xsl4 slp sln vbn_slice vcc 0 slicer_input
xsl5 slp sln vbn_slice vcc 0 slicer_input
