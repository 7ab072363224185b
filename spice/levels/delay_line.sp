* ==============================================================================
* delay_line.sp  aggressor alignment delay line with three FIR taps
* ==============================================================================
.subckt delay_line aggp aggn t0p t0n t1p t1n t2p t2n code6 code5 code4 code3 code2 code1 code0 vbn vcas vcc vdd gnd

* input buffer
xbuf aggp aggn n0p n0n vbn vcas vcc gnd agg_buf

* tuned cells
* A cell's data-dependent timing error grows about as tau*exp(-UI/tau) with
* its time constant, so the range is spread over 28 short cells rather than 16
* long ones. The cells run at half the current and swing (0.14 V), which keeps
* the line's current below that of the 16-cell line. The last cell drives
* tap 0 at the full 0.27 V swing of the tap cells, on a small varactor that
* keeps its edge near 30 ps at the slow end of the tuning.
xcell1  n0p n0n   n1p n1n   vtune vbn vcas vcc gnd delay_cell
xcell2  n1p n1n   n2p n2n   vtune vbn vcas vcc gnd delay_cell
xcell3  n2p n2n   n3p n3n   vtune vbn vcas vcc gnd delay_cell
xcell4  n3p n3n   n4p n4n   vtune vbn vcas vcc gnd delay_cell
xcell5  n4p n4n   n5p n5n   vtune vbn vcas vcc gnd delay_cell
xcell6  n5p n5n   n6p n6n   vtune vbn vcas vcc gnd delay_cell
xcell7  n6p n6n   n7p n7n   vtune vbn vcas vcc gnd delay_cell
xcell8  n7p n7n   n8p n8n   vtune vbn vcas vcc gnd delay_cell
xcell9  n8p n8n   n9p n9n   vtune vbn vcas vcc gnd delay_cell
xcell10 n9p n9n   n10p n10n vtune vbn vcas vcc gnd delay_cell
xcell11 n10p n10n n11p n11n vtune vbn vcas vcc gnd delay_cell
xcell12 n11p n11n n12p n12n vtune vbn vcas vcc gnd delay_cell
xcell13 n12p n12n n13p n13n vtune vbn vcas vcc gnd delay_cell
xcell14 n13p n13n n14p n14n vtune vbn vcas vcc gnd delay_cell
xcell15 n14p n14n n15p n15n vtune vbn vcas vcc gnd delay_cell
xcell16 n15p n15n n16p n16n vtune vbn vcas vcc gnd delay_cell
xcell17 n16p n16n n17p n17n vtune vbn vcas vcc gnd delay_cell
xcell18 n17p n17n n18p n18n vtune vbn vcas vcc gnd delay_cell
xcell19 n18p n18n n19p n19n vtune vbn vcas vcc gnd delay_cell
xcell20 n19p n19n n20p n20n vtune vbn vcas vcc gnd delay_cell
xcell21 n20p n20n n21p n21n vtune vbn vcas vcc gnd delay_cell
xcell22 n21p n21n n22p n22n vtune vbn vcas vcc gnd delay_cell
xcell23 n22p n22n n23p n23n vtune vbn vcas vcc gnd delay_cell
xcell24 n23p n23n n24p n24n vtune vbn vcas vcc gnd delay_cell
xcell25 n24p n24n n25p n25n vtune vbn vcas vcc gnd delay_cell
xcell26 n25p n25n n26p n26n vtune vbn vcas vcc gnd delay_cell
xcell27 n26p n26n n27p n27n vtune vbn vcas vcc gnd delay_cell
xcell28 n27p n27n t0p  t0n  vtune vbn vcas vcc gnd delay_cell mt=8 wv=1.5u
xdac code6 code5 code4 code3 code2 code1 code0 vtune vbn vcas vcc vdd gnd delay_dac

* tap cells
* One three-stage cell for each tap step, untuned, so the spacing is fixed.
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
cwn16p n16p gnd 3f  ; wire estimate, 15 um cell to cell
cwn16n n16n gnd 3f  ; wire estimate, 15 um cell to cell
cwn17p n17p gnd 3f  ; wire estimate, 15 um cell to cell
cwn17n n17n gnd 3f  ; wire estimate, 15 um cell to cell
cwn18p n18p gnd 3f  ; wire estimate, 15 um cell to cell
cwn18n n18n gnd 3f  ; wire estimate, 15 um cell to cell
cwn19p n19p gnd 3f  ; wire estimate, 15 um cell to cell
cwn19n n19n gnd 3f  ; wire estimate, 15 um cell to cell
cwn20p n20p gnd 3f  ; wire estimate, 15 um cell to cell
cwn20n n20n gnd 3f  ; wire estimate, 15 um cell to cell
cwn21p n21p gnd 3f  ; wire estimate, 15 um cell to cell
cwn21n n21n gnd 3f  ; wire estimate, 15 um cell to cell
cwn22p n22p gnd 3f  ; wire estimate, 15 um cell to cell
cwn22n n22n gnd 3f  ; wire estimate, 15 um cell to cell
cwn23p n23p gnd 3f  ; wire estimate, 15 um cell to cell
cwn23n n23n gnd 3f  ; wire estimate, 15 um cell to cell
cwn24p n24p gnd 3f  ; wire estimate, 15 um cell to cell
cwn24n n24n gnd 3f  ; wire estimate, 15 um cell to cell
cwn25p n25p gnd 3f  ; wire estimate, 15 um cell to cell
cwn25n n25n gnd 3f  ; wire estimate, 15 um cell to cell
cwn26p n26p gnd 3f  ; wire estimate, 15 um cell to cell
cwn26n n26n gnd 3f  ; wire estimate, 15 um cell to cell
cwn27p n27p gnd 3f  ; wire estimate, 15 um cell to cell
cwn27n n27n gnd 3f  ; wire estimate, 15 um cell to cell
cwt0p  t0p  gnd 15f ; wire estimate, 60 um to the tap follower
cwt0n  t0n  gnd 15f ; wire estimate, 60 um to the tap follower
cwt1p  t1p  gnd 15f ; wire estimate, 60 um to the tap follower
cwt1n  t1n  gnd 15f ; wire estimate, 60 um to the tap follower
cwt2p  t2p  gnd 15f ; wire estimate, 60 um to the tap follower
cwt2n  t2n  gnd 15f ; wire estimate, 60 um to the tap follower

.ends delay_line
