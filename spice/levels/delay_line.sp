* ==============================================================================
* delay_line.sp  aggressor alignment delay line with three FIR taps
* ==============================================================================
.subckt delay_line aggp aggn t0p t0n t1p t1n t2p t2n code6 code5 code4 code3 code2 code1 code0 vbn vcas vcc vdd gnd

* input buffer
xbuf aggp aggn n0p n0n vbn vcas vcc gnd agg_buf

* tuned cells
* Sixteen cells of at most about 18 ps each. An isolated 100 ps bit settles
* within every cell, so the data-dependent edge spread at the line output stays
* within 6 ps over the usable codes at every corner.
xcell1  n0p  n0n  n1p  n1n  vtune vbn vcas vcc gnd delay_cell
xcell2  n1p  n1n  n2p  n2n  vtune vbn vcas vcc gnd delay_cell
xcell3  n2p  n2n  n3p  n3n  vtune vbn vcas vcc gnd delay_cell
xcell4  n3p  n3n  n4p  n4n  vtune vbn vcas vcc gnd delay_cell
xcell5  n4p  n4n  n5p  n5n  vtune vbn vcas vcc gnd delay_cell
xcell6  n5p  n5n  n6p  n6n  vtune vbn vcas vcc gnd delay_cell
xcell7  n6p  n6n  n7p  n7n  vtune vbn vcas vcc gnd delay_cell
xcell8  n7p  n7n  n8p  n8n  vtune vbn vcas vcc gnd delay_cell
xcell9  n8p  n8n  n9p  n9n  vtune vbn vcas vcc gnd delay_cell
xcell10 n9p  n9n  n10p n10n vtune vbn vcas vcc gnd delay_cell
xcell11 n10p n10n n11p n11n vtune vbn vcas vcc gnd delay_cell
xcell12 n11p n11n n12p n12n vtune vbn vcas vcc gnd delay_cell
xcell13 n12p n12n n13p n13n vtune vbn vcas vcc gnd delay_cell
xcell14 n13p n13n n14p n14n vtune vbn vcas vcc gnd delay_cell
xcell15 n14p n14n n15p n15n vtune vbn vcas vcc gnd delay_cell
xcell16 n15p n15n t0p  t0n  vtune vbn vcas vcc gnd delay_cell
xdac code6 code5 code4 code3 code2 code1 code0 vtune vbn vcas vcc vdd gnd delay_dac

* tap cells
* One two-stage cell for each tap step, untuned, so the spacing is fixed.
xtap1 t0p t0n t1p t1n vbn vcas vcc gnd tap_cell
xtap2 t1p t1n t2p t2n vbn vcas vcc gnd tap_cell

* wire estimates
cwn0p  n0p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn0n  n0n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn1p  n1p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn1n  n1n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn2p  n2p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn2n  n2n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn3p  n3p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn3n  n3n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn4p  n4p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn4n  n4n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn5p  n5p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn5n  n5n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn6p  n6p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn6n  n6n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn7p  n7p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn7n  n7n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn8p  n8p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn8n  n8n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn9p  n9p  gnd 3f  ; wire estimate, 15 um cell to cell
cwn9n  n9n  gnd 3f  ; wire estimate, 15 um cell to cell
cwn10p n10p gnd 3f  ; wire estimate, 15 um cell to cell
cwn10n n10n gnd 3f  ; wire estimate, 15 um cell to cell
cwn11p n11p gnd 3f  ; wire estimate, 15 um cell to cell
cwn11n n11n gnd 3f  ; wire estimate, 15 um cell to cell
cwn12p n12p gnd 3f  ; wire estimate, 15 um cell to cell
cwn12n n12n gnd 3f  ; wire estimate, 15 um cell to cell
cwn13p n13p gnd 3f  ; wire estimate, 15 um cell to cell
cwn13n n13n gnd 3f  ; wire estimate, 15 um cell to cell
cwn14p n14p gnd 3f  ; wire estimate, 15 um cell to cell
cwn14n n14n gnd 3f  ; wire estimate, 15 um cell to cell
cwn15p n15p gnd 3f  ; wire estimate, 15 um cell to cell
cwn15n n15n gnd 3f  ; wire estimate, 15 um cell to cell
cwt0p  t0p  gnd 15f ; wire estimate, 60 um to the tap follower
cwt0n  t0n  gnd 15f ; wire estimate, 60 um to the tap follower
cwt1p  t1p  gnd 15f ; wire estimate, 60 um to the tap follower
cwt1n  t1n  gnd 15f ; wire estimate, 60 um to the tap follower
cwt2p  t2p  gnd 15f ; wire estimate, 60 um to the tap follower
cwt2n  t2n  gnd 15f ; wire estimate, 60 um to the tap follower

.ends delay_line
