DFE and HBT demux timing with PRBS7 check
* ==============================================================================
* dfe_timing.sp  DFE and HBT 1:8 demux, timing margins and bit order
* ==============================================================================
.include $ROOT/spice/levels/dfe.sp
.include $ROOT/spice/levels/demux_hbt.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The DFE and the demux have their own vcc sources so that each level's
* current can be read.
vcc      vcc      0 {vcc}
vcc_dfe  vcc_dfe  0 {vcc}
vcc_dmx  vcc_dmx  0 {vcc}
vdd      vdd      0 {vdd}
iref     vcc iref 100u
rref     vcc iref 1meg
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn vbn_demux vbn_conv vcas vcc vdd 0 bias

* ------------------------------------------------------------------------------
* Clock, 5 GHz at L2 through 50 Ohm per side, 25 ps edges
* ------------------------------------------------------------------------------
vckcm ckcm 0 {vcc-1.05}
vckp  cksp ckcm pulse(-0.15 0.15 0 25p 25p 75p 200p)
vckn  cksn ckcm pulse(0.15 -0.15 0 25p 25p 75p 200p)
rckp  cksp ckp 50
rckn  cksn ckn 50

* ------------------------------------------------------------------------------
* Data, 10 Gb/s PRBS7 at L2 through 50 Ohm per side, 30 ps edges
* ------------------------------------------------------------------------------
* PRBS7 (x^7 + x^6 + 1, register all ones), first 210 bits. The differential
* level of bit n is h0 b(n) + h1 b(n-1) with b = +-1, h0 = 60 mV and
* h1 = 40 mV. Because h1 > h0/2, a comparator with the wrong threshold
* misjudges the inner levels, so the pattern check sees every wrong select.
* Bit centres fall on the CK crossings, even bits on the rising ones.
vdcm dcm 0 {vcc-1.05}
vdp  dsp dcm pwl(
+ 0p -0.05 47.5p -0.05 77.5p -0.05 147.5p -0.05 177.5p -0.05 247.5p -0.05 277.5p -0.05 347.5p -0.05
+ 377.5p -0.05 447.5p -0.05 477.5p -0.05 547.5p -0.05 577.5p 0.01 647.5p 0.01 677.5p -0.01 747.5p -0.01
+ 777.5p -0.05 847.5p -0.05 877.5p -0.05 947.5p -0.05 977.5p -0.05 1047.5p -0.05 1077.5p -0.05 1147.5p -0.05
+ 1177.5p 0.01 1247.5p 0.01 1277.5p 0.05 1347.5p 0.05 1377.5p -0.01 1447.5p -0.01 1477.5p -0.05 1547.5p -0.05
+ 1577.5p -0.05 1647.5p -0.05 1677.5p -0.05 1747.5p -0.05 1777.5p 0.01 1847.5p 0.01 1877.5p -0.01 1947.5p -0.01
+ 1977.5p 0.01 2047.5p 0.01 2077.5p -0.01 2147.5p -0.01 2177.5p -0.05 2247.5p -0.05 2277.5p -0.05 2347.5p -0.05
+ 2377.5p 0.01 2447.5p 0.01 2477.5p 0.05 2547.5p 0.05 2577.5p 0.05 2647.5p 0.05 2677.5p 0.05 2747.5p 0.05
+ 2777.5p -0.01 2847.5p -0.01 2877.5p -0.05 2947.5p -0.05 2977.5p 0.01 3047.5p 0.01 3077.5p -0.01 3147.5p -0.01
+ 3177.5p -0.05 3247.5p -0.05 3277.5p -0.05 3347.5p -0.05 3377.5p 0.01 3447.5p 0.01 3477.5p -0.01 3547.5p -0.01
+ 3577.5p 0.01 3647.5p 0.01 3677.5p 0.05 3747.5p 0.05 3777.5p -0.01 3847.5p -0.01 3877.5p -0.05 3947.5p -0.05
+ 3977.5p 0.01 4047.5p 0.01 4077.5p 0.05 4147.5p 0.05 4177.5p 0.05 4247.5p 0.05 4277.5p -0.01 4347.5p -0.01
+ 4377.5p 0.01 4447.5p 0.01 4477.5p -0.01 4547.5p -0.01 4577.5p 0.01 4647.5p 0.01 4677.5p -0.01 4747.5p -0.01
+ 4777.5p -0.05 4847.5p -0.05 4877.5p 0.01 4947.5p 0.01 4977.5p 0.05 5047.5p 0.05 5077.5p 0.05 5147.5p 0.05
+ 5177.5p 0.05 5247.5p 0.05 5277.5p 0.05 5347.5p 0.05 5377.5p -0.01 5447.5p -0.01 5477.5p 0.01 5547.5p 0.01
+ 5577.5p -0.01 5647.5p -0.01 5677.5p -0.05 5747.5p -0.05 5777.5p -0.05 5847.5p -0.05 5877.5p -0.05 5947.5p -0.05
+ 5977.5p 0.01 6047.5p 0.01 6077.5p 0.05 6147.5p 0.05 6177.5p 0.05 6247.5p 0.05 6277.5p -0.01 6347.5p -0.01
+ 6377.5p -0.05 6447.5p -0.05 6477.5p -0.05 6547.5p -0.05 6577.5p 0.01 6647.5p 0.01 6677.5p -0.01 6747.5p -0.01
+ 6777.5p -0.05 6847.5p -0.05 6877.5p 0.01 6947.5p 0.01 6977.5p -0.01 7047.5p -0.01 7077.5p -0.05 7147.5p -0.05
+ 7177.5p 0.01 7247.5p 0.01 7277.5p 0.05 7347.5p 0.05 7377.5p -0.01 7447.5p -0.01 7477.5p 0.01 7547.5p 0.01
+ 7577.5p 0.05 7647.5p 0.05 7677.5p -0.01 7747.5p -0.01 7777.5p 0.01 7847.5p 0.01 7877.5p -0.01 7947.5p -0.01
+ 7977.5p 0.01 8047.5p 0.01 8077.5p 0.05 8147.5p 0.05 8177.5p -0.01 8247.5p -0.01 8277.5p 0.01 8347.5p 0.01
+ 8377.5p 0.05 8447.5p 0.05 8477.5p 0.05 8547.5p 0.05 8577.5p 0.05 8647.5p 0.05 8677.5p -0.01 8747.5p -0.01
+ 8777.5p 0.01 8847.5p 0.01 8877.5p 0.05 8947.5p 0.05 8977.5p -0.01 9047.5p -0.01 9077.5p -0.05 9147.5p -0.05
+ 9177.5p -0.05 9247.5p -0.05 9277.5p 0.01 9347.5p 0.01 9377.5p 0.05 9447.5p 0.05 9477.5p -0.01 9547.5p -0.01
+ 9577.5p 0.01 9647.5p 0.01 9677.5p -0.01 9747.5p -0.01 9777.5p -0.05 9847.5p -0.05 9877.5p 0.01 9947.5p 0.01
+ 9977.5p -0.01 10047.5p -0.01 10077.5p 0.01 10147.5p 0.01 10177.5p 0.05 10247.5p 0.05 10277.5p 0.05 10347.5p 0.05
+ 10377.5p -0.01 10447.5p -0.01 10477.5p 0.01 10547.5p 0.01 10577.5p 0.05 10647.5p 0.05 10677.5p 0.05 10747.5p 0.05
+ 10777.5p -0.01 10847.5p -0.01 10877.5p -0.05 10947.5p -0.05 10977.5p 0.01 11047.5p 0.01 11077.5p 0.05 11147.5p 0.05
+ 11177.5p -0.01 11247.5p -0.01 11277.5p -0.05 11347.5p -0.05 11377.5p 0.01 11447.5p 0.01 11477.5p -0.01 11547.5p -0.01
+ 11577.5p 0.01 11647.5p 0.01 11677.5p -0.01 11747.5p -0.01 11777.5p 0.01 11847.5p 0.01 11877.5p -0.01 11947.5p -0.01
+ 11977.5p 0.01 12047.5p 0.01 12077.5p 0.05 12147.5p 0.05 12177.5p 0.05 12247.5p 0.05 12277.5p 0.05 12347.5p 0.05
+ 12377.5p 0.05 12447.5p 0.05 12477.5p 0.05 12547.5p 0.05 12577.5p 0.05 12647.5p 0.05 12677.5p -0.01 12747.5p -0.01
+ 12777.5p -0.05 12847.5p -0.05 12877.5p -0.05 12947.5p -0.05 12977.5p -0.05 13047.5p -0.05 13077.5p -0.05 13147.5p -0.05
+ 13177.5p -0.05 13247.5p -0.05 13277.5p 0.01 13347.5p 0.01 13377.5p -0.01 13447.5p -0.01 13477.5p -0.05 13547.5p -0.05
+ 13577.5p -0.05 13647.5p -0.05 13677.5p -0.05 13747.5p -0.05 13777.5p -0.05 13847.5p -0.05 13877.5p 0.01 13947.5p 0.01
+ 13977.5p 0.05 14047.5p 0.05 14077.5p -0.01 14147.5p -0.01 14177.5p -0.05 14247.5p -0.05 14277.5p -0.05 14347.5p -0.05
+ 14377.5p -0.05 14447.5p -0.05 14477.5p 0.01 14547.5p 0.01 14577.5p -0.01 14647.5p -0.01 14677.5p 0.01 14747.5p 0.01
+ 14777.5p -0.01 14847.5p -0.01 14877.5p -0.05 14947.5p -0.05 14977.5p -0.05 15047.5p -0.05 15077.5p 0.01 15147.5p 0.01
+ 15177.5p 0.05 15247.5p 0.05 15277.5p 0.05 15347.5p 0.05 15377.5p 0.05 15447.5p 0.05 15477.5p -0.01 15547.5p -0.01
+ 15577.5p -0.05 15647.5p -0.05 15677.5p 0.01 15747.5p 0.01 15777.5p -0.01 15847.5p -0.01 15877.5p -0.05 15947.5p -0.05
+ 15977.5p -0.05 16047.5p -0.05 16077.5p 0.01 16147.5p 0.01 16177.5p -0.01 16247.5p -0.01 16277.5p 0.01 16347.5p 0.01
+ 16377.5p 0.05 16447.5p 0.05 16477.5p -0.01 16547.5p -0.01 16577.5p -0.05 16647.5p -0.05 16677.5p 0.01 16747.5p 0.01
+ 16777.5p 0.05 16847.5p 0.05 16877.5p 0.05 16947.5p 0.05 16977.5p -0.01 17047.5p -0.01 17077.5p 0.01 17147.5p 0.01
+ 17177.5p -0.01 17247.5p -0.01 17277.5p 0.01 17347.5p 0.01 17377.5p -0.01 17447.5p -0.01 17477.5p -0.05 17547.5p -0.05
+ 17577.5p 0.01 17647.5p 0.01 17677.5p 0.05 17747.5p 0.05 17777.5p 0.05 17847.5p 0.05 17877.5p 0.05 17947.5p 0.05
+ 17977.5p 0.05 18047.5p 0.05 18077.5p -0.01 18147.5p -0.01 18177.5p 0.01 18247.5p 0.01 18277.5p -0.01 18347.5p -0.01
+ 18377.5p -0.05 18447.5p -0.05 18477.5p -0.05 18547.5p -0.05 18577.5p -0.05 18647.5p -0.05 18677.5p 0.01 18747.5p 0.01
+ 18777.5p 0.05 18847.5p 0.05 18877.5p 0.05 18947.5p 0.05 18977.5p -0.01 19047.5p -0.01 19077.5p -0.05 19147.5p -0.05
+ 19177.5p -0.05 19247.5p -0.05 19277.5p 0.01 19347.5p 0.01 19377.5p -0.01 19447.5p -0.01 19477.5p -0.05 19547.5p -0.05
+ 19577.5p 0.01 19647.5p 0.01 19677.5p -0.01 19747.5p -0.01 19777.5p -0.05 19847.5p -0.05 19877.5p 0.01 19947.5p 0.01
+ 19977.5p 0.05 20047.5p 0.05 20077.5p -0.01 20147.5p -0.01 20177.5p 0.01 20247.5p 0.01 20277.5p 0.05 20347.5p 0.05
+ 20377.5p -0.01 20447.5p -0.01 20477.5p 0.01 20547.5p 0.01 20577.5p -0.01 20647.5p -0.01 20677.5p 0.01 20747.5p 0.01
+ 20777.5p 0.05 20847.5p 0.05 20877.5p -0.01
+ )
vdn  dsn dcm pwl(
+ 0p 0.05 47.5p 0.05 77.5p 0.05 147.5p 0.05 177.5p 0.05 247.5p 0.05 277.5p 0.05 347.5p 0.05
+ 377.5p 0.05 447.5p 0.05 477.5p 0.05 547.5p 0.05 577.5p -0.01 647.5p -0.01 677.5p 0.01 747.5p 0.01
+ 777.5p 0.05 847.5p 0.05 877.5p 0.05 947.5p 0.05 977.5p 0.05 1047.5p 0.05 1077.5p 0.05 1147.5p 0.05
+ 1177.5p -0.01 1247.5p -0.01 1277.5p -0.05 1347.5p -0.05 1377.5p 0.01 1447.5p 0.01 1477.5p 0.05 1547.5p 0.05
+ 1577.5p 0.05 1647.5p 0.05 1677.5p 0.05 1747.5p 0.05 1777.5p -0.01 1847.5p -0.01 1877.5p 0.01 1947.5p 0.01
+ 1977.5p -0.01 2047.5p -0.01 2077.5p 0.01 2147.5p 0.01 2177.5p 0.05 2247.5p 0.05 2277.5p 0.05 2347.5p 0.05
+ 2377.5p -0.01 2447.5p -0.01 2477.5p -0.05 2547.5p -0.05 2577.5p -0.05 2647.5p -0.05 2677.5p -0.05 2747.5p -0.05
+ 2777.5p 0.01 2847.5p 0.01 2877.5p 0.05 2947.5p 0.05 2977.5p -0.01 3047.5p -0.01 3077.5p 0.01 3147.5p 0.01
+ 3177.5p 0.05 3247.5p 0.05 3277.5p 0.05 3347.5p 0.05 3377.5p -0.01 3447.5p -0.01 3477.5p 0.01 3547.5p 0.01
+ 3577.5p -0.01 3647.5p -0.01 3677.5p -0.05 3747.5p -0.05 3777.5p 0.01 3847.5p 0.01 3877.5p 0.05 3947.5p 0.05
+ 3977.5p -0.01 4047.5p -0.01 4077.5p -0.05 4147.5p -0.05 4177.5p -0.05 4247.5p -0.05 4277.5p 0.01 4347.5p 0.01
+ 4377.5p -0.01 4447.5p -0.01 4477.5p 0.01 4547.5p 0.01 4577.5p -0.01 4647.5p -0.01 4677.5p 0.01 4747.5p 0.01
+ 4777.5p 0.05 4847.5p 0.05 4877.5p -0.01 4947.5p -0.01 4977.5p -0.05 5047.5p -0.05 5077.5p -0.05 5147.5p -0.05
+ 5177.5p -0.05 5247.5p -0.05 5277.5p -0.05 5347.5p -0.05 5377.5p 0.01 5447.5p 0.01 5477.5p -0.01 5547.5p -0.01
+ 5577.5p 0.01 5647.5p 0.01 5677.5p 0.05 5747.5p 0.05 5777.5p 0.05 5847.5p 0.05 5877.5p 0.05 5947.5p 0.05
+ 5977.5p -0.01 6047.5p -0.01 6077.5p -0.05 6147.5p -0.05 6177.5p -0.05 6247.5p -0.05 6277.5p 0.01 6347.5p 0.01
+ 6377.5p 0.05 6447.5p 0.05 6477.5p 0.05 6547.5p 0.05 6577.5p -0.01 6647.5p -0.01 6677.5p 0.01 6747.5p 0.01
+ 6777.5p 0.05 6847.5p 0.05 6877.5p -0.01 6947.5p -0.01 6977.5p 0.01 7047.5p 0.01 7077.5p 0.05 7147.5p 0.05
+ 7177.5p -0.01 7247.5p -0.01 7277.5p -0.05 7347.5p -0.05 7377.5p 0.01 7447.5p 0.01 7477.5p -0.01 7547.5p -0.01
+ 7577.5p -0.05 7647.5p -0.05 7677.5p 0.01 7747.5p 0.01 7777.5p -0.01 7847.5p -0.01 7877.5p 0.01 7947.5p 0.01
+ 7977.5p -0.01 8047.5p -0.01 8077.5p -0.05 8147.5p -0.05 8177.5p 0.01 8247.5p 0.01 8277.5p -0.01 8347.5p -0.01
+ 8377.5p -0.05 8447.5p -0.05 8477.5p -0.05 8547.5p -0.05 8577.5p -0.05 8647.5p -0.05 8677.5p 0.01 8747.5p 0.01
+ 8777.5p -0.01 8847.5p -0.01 8877.5p -0.05 8947.5p -0.05 8977.5p 0.01 9047.5p 0.01 9077.5p 0.05 9147.5p 0.05
+ 9177.5p 0.05 9247.5p 0.05 9277.5p -0.01 9347.5p -0.01 9377.5p -0.05 9447.5p -0.05 9477.5p 0.01 9547.5p 0.01
+ 9577.5p -0.01 9647.5p -0.01 9677.5p 0.01 9747.5p 0.01 9777.5p 0.05 9847.5p 0.05 9877.5p -0.01 9947.5p -0.01
+ 9977.5p 0.01 10047.5p 0.01 10077.5p -0.01 10147.5p -0.01 10177.5p -0.05 10247.5p -0.05 10277.5p -0.05 10347.5p -0.05
+ 10377.5p 0.01 10447.5p 0.01 10477.5p -0.01 10547.5p -0.01 10577.5p -0.05 10647.5p -0.05 10677.5p -0.05 10747.5p -0.05
+ 10777.5p 0.01 10847.5p 0.01 10877.5p 0.05 10947.5p 0.05 10977.5p -0.01 11047.5p -0.01 11077.5p -0.05 11147.5p -0.05
+ 11177.5p 0.01 11247.5p 0.01 11277.5p 0.05 11347.5p 0.05 11377.5p -0.01 11447.5p -0.01 11477.5p 0.01 11547.5p 0.01
+ 11577.5p -0.01 11647.5p -0.01 11677.5p 0.01 11747.5p 0.01 11777.5p -0.01 11847.5p -0.01 11877.5p 0.01 11947.5p 0.01
+ 11977.5p -0.01 12047.5p -0.01 12077.5p -0.05 12147.5p -0.05 12177.5p -0.05 12247.5p -0.05 12277.5p -0.05 12347.5p -0.05
+ 12377.5p -0.05 12447.5p -0.05 12477.5p -0.05 12547.5p -0.05 12577.5p -0.05 12647.5p -0.05 12677.5p 0.01 12747.5p 0.01
+ 12777.5p 0.05 12847.5p 0.05 12877.5p 0.05 12947.5p 0.05 12977.5p 0.05 13047.5p 0.05 13077.5p 0.05 13147.5p 0.05
+ 13177.5p 0.05 13247.5p 0.05 13277.5p -0.01 13347.5p -0.01 13377.5p 0.01 13447.5p 0.01 13477.5p 0.05 13547.5p 0.05
+ 13577.5p 0.05 13647.5p 0.05 13677.5p 0.05 13747.5p 0.05 13777.5p 0.05 13847.5p 0.05 13877.5p -0.01 13947.5p -0.01
+ 13977.5p -0.05 14047.5p -0.05 14077.5p 0.01 14147.5p 0.01 14177.5p 0.05 14247.5p 0.05 14277.5p 0.05 14347.5p 0.05
+ 14377.5p 0.05 14447.5p 0.05 14477.5p -0.01 14547.5p -0.01 14577.5p 0.01 14647.5p 0.01 14677.5p -0.01 14747.5p -0.01
+ 14777.5p 0.01 14847.5p 0.01 14877.5p 0.05 14947.5p 0.05 14977.5p 0.05 15047.5p 0.05 15077.5p -0.01 15147.5p -0.01
+ 15177.5p -0.05 15247.5p -0.05 15277.5p -0.05 15347.5p -0.05 15377.5p -0.05 15447.5p -0.05 15477.5p 0.01 15547.5p 0.01
+ 15577.5p 0.05 15647.5p 0.05 15677.5p -0.01 15747.5p -0.01 15777.5p 0.01 15847.5p 0.01 15877.5p 0.05 15947.5p 0.05
+ 15977.5p 0.05 16047.5p 0.05 16077.5p -0.01 16147.5p -0.01 16177.5p 0.01 16247.5p 0.01 16277.5p -0.01 16347.5p -0.01
+ 16377.5p -0.05 16447.5p -0.05 16477.5p 0.01 16547.5p 0.01 16577.5p 0.05 16647.5p 0.05 16677.5p -0.01 16747.5p -0.01
+ 16777.5p -0.05 16847.5p -0.05 16877.5p -0.05 16947.5p -0.05 16977.5p 0.01 17047.5p 0.01 17077.5p -0.01 17147.5p -0.01
+ 17177.5p 0.01 17247.5p 0.01 17277.5p -0.01 17347.5p -0.01 17377.5p 0.01 17447.5p 0.01 17477.5p 0.05 17547.5p 0.05
+ 17577.5p -0.01 17647.5p -0.01 17677.5p -0.05 17747.5p -0.05 17777.5p -0.05 17847.5p -0.05 17877.5p -0.05 17947.5p -0.05
+ 17977.5p -0.05 18047.5p -0.05 18077.5p 0.01 18147.5p 0.01 18177.5p -0.01 18247.5p -0.01 18277.5p 0.01 18347.5p 0.01
+ 18377.5p 0.05 18447.5p 0.05 18477.5p 0.05 18547.5p 0.05 18577.5p 0.05 18647.5p 0.05 18677.5p -0.01 18747.5p -0.01
+ 18777.5p -0.05 18847.5p -0.05 18877.5p -0.05 18947.5p -0.05 18977.5p 0.01 19047.5p 0.01 19077.5p 0.05 19147.5p 0.05
+ 19177.5p 0.05 19247.5p 0.05 19277.5p -0.01 19347.5p -0.01 19377.5p 0.01 19447.5p 0.01 19477.5p 0.05 19547.5p 0.05
+ 19577.5p -0.01 19647.5p -0.01 19677.5p 0.01 19747.5p 0.01 19777.5p 0.05 19847.5p 0.05 19877.5p -0.01 19947.5p -0.01
+ 19977.5p -0.05 20047.5p -0.05 20077.5p 0.01 20147.5p 0.01 20177.5p -0.01 20247.5p -0.01 20277.5p -0.05 20347.5p -0.05
+ 20377.5p 0.01 20447.5p 0.01 20477.5p -0.01 20547.5p -0.01 20577.5p 0.01 20647.5p 0.01 20677.5p -0.01 20747.5p -0.01
+ 20777.5p -0.05 20847.5p -0.05 20877.5p 0.01
+ )
rdp  dsp inp 50
rdn  dsn inn 50

* ------------------------------------------------------------------------------
* Comparator codes
* ------------------------------------------------------------------------------
* Thresholds +-17 codes, about +-41 mV on the stand-in comparator. Trim unused.
vevp_trim5   evp_trim5   0 0
vevp_trim5_b evp_trim5_b 0 {vdd}
vevp_trim4   evp_trim4   0 0
vevp_trim4_b evp_trim4_b 0 {vdd}
vevp_trim3   evp_trim3   0 0
vevp_trim3_b evp_trim3_b 0 {vdd}
vevp_trim2   evp_trim2   0 0
vevp_trim2_b evp_trim2_b 0 {vdd}
vevp_trim1   evp_trim1   0 0
vevp_trim1_b evp_trim1_b 0 {vdd}
vevp_trim0   evp_trim0   0 0
vevp_trim0_b evp_trim0_b 0 {vdd}
vevp_thr7    evp_thr7    0 0
vevp_thr7_b  evp_thr7_b  0 {vdd}
vevp_thr6    evp_thr6    0 0
vevp_thr6_b  evp_thr6_b  0 {vdd}
vevp_thr5    evp_thr5    0 0
vevp_thr5_b  evp_thr5_b  0 {vdd}
vevp_thr4    evp_thr4    0 {vdd}
vevp_thr4_b  evp_thr4_b  0 0
vevp_thr3    evp_thr3    0 0
vevp_thr3_b  evp_thr3_b  0 {vdd}
vevp_thr2    evp_thr2    0 0
vevp_thr2_b  evp_thr2_b  0 {vdd}
vevp_thr1    evp_thr1    0 0
vevp_thr1_b  evp_thr1_b  0 {vdd}
vevp_thr0    evp_thr0    0 {vdd}
vevp_thr0_b  evp_thr0_b  0 0
vevn_trim5   evn_trim5   0 0
vevn_trim5_b evn_trim5_b 0 {vdd}
vevn_trim4   evn_trim4   0 0
vevn_trim4_b evn_trim4_b 0 {vdd}
vevn_trim3   evn_trim3   0 0
vevn_trim3_b evn_trim3_b 0 {vdd}
vevn_trim2   evn_trim2   0 0
vevn_trim2_b evn_trim2_b 0 {vdd}
vevn_trim1   evn_trim1   0 0
vevn_trim1_b evn_trim1_b 0 {vdd}
vevn_trim0   evn_trim0   0 0
vevn_trim0_b evn_trim0_b 0 {vdd}
vevn_thr7    evn_thr7    0 {vdd}
vevn_thr7_b  evn_thr7_b  0 0
vevn_thr6    evn_thr6    0 {vdd}
vevn_thr6_b  evn_thr6_b  0 0
vevn_thr5    evn_thr5    0 {vdd}
vevn_thr5_b  evn_thr5_b  0 0
vevn_thr4    evn_thr4    0 0
vevn_thr4_b  evn_thr4_b  0 {vdd}
vevn_thr3    evn_thr3    0 {vdd}
vevn_thr3_b  evn_thr3_b  0 0
vevn_thr2    evn_thr2    0 {vdd}
vevn_thr2_b  evn_thr2_b  0 0
vevn_thr1    evn_thr1    0 {vdd}
vevn_thr1_b  evn_thr1_b  0 0
vevn_thr0    evn_thr0    0 {vdd}
vevn_thr0_b  evn_thr0_b  0 0
vodp_trim5   odp_trim5   0 0
vodp_trim5_b odp_trim5_b 0 {vdd}
vodp_trim4   odp_trim4   0 0
vodp_trim4_b odp_trim4_b 0 {vdd}
vodp_trim3   odp_trim3   0 0
vodp_trim3_b odp_trim3_b 0 {vdd}
vodp_trim2   odp_trim2   0 0
vodp_trim2_b odp_trim2_b 0 {vdd}
vodp_trim1   odp_trim1   0 0
vodp_trim1_b odp_trim1_b 0 {vdd}
vodp_trim0   odp_trim0   0 0
vodp_trim0_b odp_trim0_b 0 {vdd}
vodp_thr7    odp_thr7    0 0
vodp_thr7_b  odp_thr7_b  0 {vdd}
vodp_thr6    odp_thr6    0 0
vodp_thr6_b  odp_thr6_b  0 {vdd}
vodp_thr5    odp_thr5    0 0
vodp_thr5_b  odp_thr5_b  0 {vdd}
vodp_thr4    odp_thr4    0 {vdd}
vodp_thr4_b  odp_thr4_b  0 0
vodp_thr3    odp_thr3    0 0
vodp_thr3_b  odp_thr3_b  0 {vdd}
vodp_thr2    odp_thr2    0 0
vodp_thr2_b  odp_thr2_b  0 {vdd}
vodp_thr1    odp_thr1    0 0
vodp_thr1_b  odp_thr1_b  0 {vdd}
vodp_thr0    odp_thr0    0 {vdd}
vodp_thr0_b  odp_thr0_b  0 0
vodn_trim5   odn_trim5   0 0
vodn_trim5_b odn_trim5_b 0 {vdd}
vodn_trim4   odn_trim4   0 0
vodn_trim4_b odn_trim4_b 0 {vdd}
vodn_trim3   odn_trim3   0 0
vodn_trim3_b odn_trim3_b 0 {vdd}
vodn_trim2   odn_trim2   0 0
vodn_trim2_b odn_trim2_b 0 {vdd}
vodn_trim1   odn_trim1   0 0
vodn_trim1_b odn_trim1_b 0 {vdd}
vodn_trim0   odn_trim0   0 0
vodn_trim0_b odn_trim0_b 0 {vdd}
vodn_thr7    odn_thr7    0 {vdd}
vodn_thr7_b  odn_thr7_b  0 0
vodn_thr6    odn_thr6    0 {vdd}
vodn_thr6_b  odn_thr6_b  0 0
vodn_thr5    odn_thr5    0 {vdd}
vodn_thr5_b  odn_thr5_b  0 0
vodn_thr4    odn_thr4    0 0
vodn_thr4_b  odn_thr4_b  0 {vdd}
vodn_thr3    odn_thr3    0 {vdd}
vodn_thr3_b  odn_thr3_b  0 0
vodn_thr2    odn_thr2    0 {vdd}
vodn_thr2_b  odn_thr2_b  0 0
vodn_thr1    odn_thr1    0 {vdd}
vodn_thr1_b  odn_thr1_b  0 0
vodn_thr0    odn_thr0    0 {vdd}
vodn_thr0_b  odn_thr0_b  0 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdfe inp inn ckp ckn dep den dop don
+ evp_trim5 evp_trim4 evp_trim3 evp_trim2 evp_trim1 evp_trim0 evp_trim5_b evp_trim4_b evp_trim3_b evp_trim2_b evp_trim1_b evp_trim0_b evp_thr7 evp_thr6 evp_thr5 evp_thr4 evp_thr3 evp_thr2 evp_thr1 evp_thr0 evp_thr7_b evp_thr6_b evp_thr5_b evp_thr4_b evp_thr3_b evp_thr2_b evp_thr1_b evp_thr0_b
+ evn_trim5 evn_trim4 evn_trim3 evn_trim2 evn_trim1 evn_trim0 evn_trim5_b evn_trim4_b evn_trim3_b evn_trim2_b evn_trim1_b evn_trim0_b evn_thr7 evn_thr6 evn_thr5 evn_thr4 evn_thr3 evn_thr2 evn_thr1 evn_thr0 evn_thr7_b evn_thr6_b evn_thr5_b evn_thr4_b evn_thr3_b evn_thr2_b evn_thr1_b evn_thr0_b
+ odp_trim5 odp_trim4 odp_trim3 odp_trim2 odp_trim1 odp_trim0 odp_trim5_b odp_trim4_b odp_trim3_b odp_trim2_b odp_trim1_b odp_trim0_b odp_thr7 odp_thr6 odp_thr5 odp_thr4 odp_thr3 odp_thr2 odp_thr1 odp_thr0 odp_thr7_b odp_thr6_b odp_thr5_b odp_thr4_b odp_thr3_b odp_thr2_b odp_thr1_b odp_thr0_b
+ odn_trim5 odn_trim4 odn_trim3 odn_trim2 odn_trim1 odn_trim0 odn_trim5_b odn_trim4_b odn_trim3_b odn_trim2_b odn_trim1_b odn_trim0_b odn_thr7 odn_thr6 odn_thr5 odn_thr4 odn_thr3 odn_thr2 odn_thr1 odn_thr0 odn_thr7_b odn_thr6_b odn_thr5_b odn_thr4_b odn_thr3_b odn_thr2_b odn_thr1_b odn_thr0_b
+ vbn vcas vcc_dfe 0 dfe
xdmx dep den dop don ckp ckn
+ d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n d7p d7n
+ c125p c125n c125lp c125ln vbn vcas vcc_dmx 0 demux_hbt

* The L1 copy of the 1.25 GHz clock drives one converter's input follower.
cw_c125lp c125lp 0 10f                                    ; converter input and wire estimate
cw_c125ln c125ln 0 10f                                    ; converter input and wire estimate

* next stage, a 0.35 mA latch input on every output and on the clock
xload0 d0p d0n c125p c125n l0p l0n vbn vcas vcc 0 cml_latch itail=0.35m
xload1 d1p d1n c125p c125n l1p l1n vbn vcas vcc 0 cml_latch itail=0.35m
xload2 d2p d2n c125p c125n l2p l2n vbn vcas vcc 0 cml_latch itail=0.35m
xload3 d3p d3n c125p c125n l3p l3n vbn vcas vcc 0 cml_latch itail=0.35m
xload4 d4p d4n c125p c125n l4p l4n vbn vcas vcc 0 cml_latch itail=0.35m
xload5 d5p d5n c125p c125n l5p l5n vbn vcas vcc 0 cml_latch itail=0.35m
xload6 d6p d6n c125p c125n l6p l6n vbn vcas vcc 0 cml_latch itail=0.35m
xload7 d7p d7n c125p c125n l7p l7n vbn vcas vcc 0 cml_latch itail=0.35m
cw_c125p c125p 0 30f                                      ; wire estimate, clock to the converters
cw_c125n c125n 0 30f                                      ; wire estimate, clock to the converters

.control
set num_threads=1
* A Newton operating point fails at the fast corner, so a pseudo-transient of
* 20 ps steps, which starts cleanly from all nodes at zero, gives it.
optran 0 0 0 20p 15n 0
tran 1p 21n 0 1p

* ------------------------------------------------------------------------------
* Differential waveforms
* ------------------------------------------------------------------------------
let w_ck  = v(ckp) - v(ckn)
let w_ii  = v(xdmx.ip) - v(xdmx.in)
let w_qq  = v(xdmx.qp) - v(xdmx.qn)
let w_jj  = v(xdmx.jp) - v(xdmx.jn)
let w_mev = v(xdfe.mev_p) - v(xdfe.mev_n)
let w_mod = v(xdfe.mod_p) - v(xdfe.mod_n)
let w_de  = v(dep) - v(den)
let w_do  = v(dop) - v(don)
let w_ea  = v(xdmx.eap) - v(xdmx.ean)
let w_eb  = v(xdmx.ebp) - v(xdmx.ebn)
let w_oa  = v(xdmx.oap) - v(xdmx.oan)
let w_ob  = v(xdmx.obp) - v(xdmx.obn)
let w_clk = v(c125p) - v(c125n)
let w_b0  = v(d0p) - v(d0n)
let w_b1  = v(d1p) - v(d1n)
let w_b2  = v(d2p) - v(d2n)
let w_b3  = v(d3p) - v(d3n)
let w_b4  = v(d4p) - v(d4n)
let w_b5  = v(d5p) - v(d5n)
let w_b6  = v(d6p) - v(d6n)
let w_b7  = v(d7p) - v(d7n)
let idfe = -mean(i(vcc_dfe)) * 1e3
let idmx = -mean(i(vcc_dmx)) * 1e3

* ------------------------------------------------------------------------------
* Crossing times after start-up
* ------------------------------------------------------------------------------
* Each list is counted from the sampled signs first, so every meas below has
* a crossing to find.
let tstart = 4n
let tstop  = 20.9n
foreach name ck ii qq jj mev mod de do ea eb oa ob
  let sgn = w_$name gt 0
  let npt = length(sgn)
  let step = sgn[1,npt-1] - sgn[0,npt-2]
  let inside = (time[1,npt-1] gt tstart) * (time[1,npt-1] lt tstop)
  let nx = floor(mean(abs(step) * inside) * (npt - 1) + 0.5)
  let xx = vector(nx)
  let k = 1
  while k le nx
    meas tran tx when w_$name=0 cross=$&k from=$&tstart to=$&tstop
    let xx[k-1] = tx
    let k = k + 1
  end
  let x_$name = xx
end

* CK edges by direction
let sgn = w_ck gt 0
let npt = length(sgn)
let step = sgn[1,npt-1] - sgn[0,npt-2]
let inside = (time[1,npt-1] gt tstart) * (time[1,npt-1] lt tstop)
let nr = floor(mean((step gt 0) * inside) * (npt - 1) + 0.5)
let nf = floor(mean((step lt 0) * inside) * (npt - 1) + 0.5)
let xx = vector(nr)
let k = 1
while k le nr
  meas tran tx when w_ck=0 rise=$&k from=$&tstart to=$&tstop
  let xx[k-1] = tx
  let k = k + 1
end
let x_ckr = xx
let xx = vector(nf)
let k = 1
while k le nf
  meas tran tx when w_ck=0 fall=$&k from=$&tstart to=$&tstop
  let xx[k-1] = tx
  let k = k + 1
end
let x_ckf = xx

* ------------------------------------------------------------------------------
* Setup and hold at every capture latch
* ------------------------------------------------------------------------------
* The even decision latch closes on rising CK and the odd one on falling CK.
* The first-level latches close on both edges of their divider phase, the
* second-level latches on both edges of the 1.25 GHz clock. Margin is the time
* from the last data crossing to the closing crossing (setup) and from there
* to the next data crossing (hold). The latch's own aperture is not taken off.
let c_mev = x_ckr
let c_mod = x_ckf
let c_de  = x_ii
let c_do  = x_qq
let c_ea  = x_jj
let c_eb  = x_jj
let c_oa  = x_jj
let c_ob  = x_jj
foreach name mev mod de do ea eb oa ob
  let dx = x_$name
  let cx = c_$name
  let nd = length(dx)
  let nc = length(cx)
  let su = 1
  let ho = 1
  let i = 0
  let j = 0
  while i lt nc
    let tc = cx[i]
    while j lt nd
      if dx[j] gt tc
        break
      end
      let j = j + 1
    end
    if (j gt 0) & (j lt nd)
      if tc - dx[j-1] lt su
        let su = tc - dx[j-1]
      end
      if dx[j] - tc lt ho
        let ho = dx[j] - tc
      end
    end
    let i = i + 1
  end
  let su_$name = su * 1e12
  let ho_$name = ho * 1e12
end

* ------------------------------------------------------------------------------
* DFE loop delay
* ------------------------------------------------------------------------------
* The even mux output is launched by rising CK (even comparators, and the odd
* latch opening onto the select). Its last crossing must come before the even
* latch opens half a CK period later, so the loop delay is the time from the
* launching edge to that last crossing, and the margin is 1 UI less it.
let l_mev = x_ckr
let l_mod = x_ckf
let loop = 0
foreach name mev mod
  let dx = x_$name
  let lx = l_$name
  let nd = length(dx)
  let nl = length(lx)
  let i = 0
  while i lt nl
    let j = 0
    while j lt nd
      if (dx[j] gt lx[i]) & (dx[j] lt lx[i] + 200p)
        if dx[j] - lx[i] gt loop
          let loop = dx[j] - lx[i]
        end
      end
      let j = j + 1
    end
    let i = i + 1
  end
end
let loop_ps = loop * 1e12
let loop_margin = 100 - loop_ps

* ------------------------------------------------------------------------------
* Bit order
* ------------------------------------------------------------------------------
* d0..d7 are read at each rising crossing of the 1.25 GHz clock and laid end to
* end, d0 first. The stream must match the sent PRBS at one offset.
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0
let sgn = w_clk gt 0
let npt = length(sgn)
let step = sgn[1,npt-1] - sgn[0,npt-2]
let inside = (time[1,npt-1] gt tstart) * (time[1,npt-1] lt tstop)
let ns = floor(mean((step gt 0) * inside) * (npt - 1) + 0.5)
let got = vector(8 * ns)
let k = 1
while k le ns
  meas tran ts when w_clk=0 rise=$&k from=$&tstart to=$&tstop
  let m = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran vb find w_b$bit at=$&ts
    let got[8 * (k - 1) + m] = vb gt 0
    let m = m + 1
  end
  let k = k + 1
end
let nbits = 8 * ns
let best = nbits
let off = 0
while off le length(sent) - nbits
  let miss = 0
  let i = 0
  while i lt nbits
    if got[i] ne sent[off + i]
      let miss = miss + 1
      if miss ge best
        break
      end
    end
    let i = i + 1
  end
  if miss lt best
    let best = miss
    let bestoff = off
  end
  let off = off + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let su_dfe = su_mev
if su_mod lt su_dfe
  let su_dfe = su_mod
end
let ho_dfe = ho_mev
if ho_mod lt ho_dfe
  let ho_dfe = ho_mod
end
let su_l1 = su_de
if su_do lt su_l1
  let su_l1 = su_do
end
let ho_l1 = ho_de
if ho_do lt ho_l1
  let ho_l1 = ho_do
end
let su_l2 = su_ea
let ho_l2 = ho_ea
foreach name eb oa ob
  if su_$name lt su_l2
    let su_l2 = su_$name
  end
  if ho_$name lt ho_l2
    let ho_l2 = ho_$name
  end
end
let su_all = su_dfe
if su_l1 lt su_all
  let su_all = su_l1
end
if su_l2 lt su_all
  let su_all = su_l2
end
let ho_all = ho_dfe
if ho_l1 lt ho_all
  let ho_all = ho_l1
end
if ho_l2 lt ho_all
  let ho_all = ho_l2
end
echo "figure: setup_margin_ps = $&su_all"
echo "figure: hold_margin_ps = $&ho_all"
echo "figure: setup_margin_dfe_ps = $&su_dfe"
echo "figure: hold_margin_dfe_ps = $&ho_dfe"
echo "figure: setup_margin_level1_ps = $&su_l1"
echo "figure: hold_margin_level1_ps = $&ho_l1"
echo "figure: setup_margin_level2_ps = $&su_l2"
echo "figure: hold_margin_level2_ps = $&ho_l2"
echo "figure: loop_delay_ps = $&loop_ps"
echo "figure: loop_margin_ps = $&loop_margin"
echo "figure: errors = $&best"
echo "figure: bits = $&nbits"
echo "figure: bit_offset = $&bestoff"
echo "figure: current_dfe_ma = $&idfe"
echo "figure: current_demux_ma = $&idmx"
.endc
.end
