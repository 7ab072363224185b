* ==============================================================================
* slicer_pairs.sp  comparator input pairs as the summation node's DC load
* ==============================================================================
* Every Newton operating point failed with the preamp copies, their cascode
* bases on vcc, as it did in the suppression bench, so the DC decks take
* plain input pairs. At DC the node sees only their base currents, and five
* pairs draw about the same as five preamps.
.subckt slicer_input inp inn vbn vcc gnd
xqa  ca  inp  e   gnd npn13G2 Nx=1                         ; as the comparator input device
xqb  cb  inn  e   gnd npn13G2 Nx=1
xrla vcc ca   gnd rppd w=1u l=2u                           ; collector load in place of the cascode
xrlb vcc cb   gnd rppd w=1u l=2u
xmt  e   vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=8     ; both comparator tails
.ends slicer_input
xsl1 slp sln vbn_slice vcc 0 slicer_input
xsl2 slp sln vbn_slice vcc 0 slicer_input
xsl3 slp sln vbn_slice vcc 0 slicer_input
xsl4 slp sln vbn_slice vcc 0 slicer_input
xsl5 slp sln vbn_slice vcc 0 slicer_input
