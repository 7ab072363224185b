* ==============================================================================
* monitor_delay.sp  monitor comparator clock phase delay
* ==============================================================================
.subckt monitor_delay ckp ckn outp outn code6 code5 code4 code3 code2 code1 code0 vbn vcas vcc vdd gnd

* tuned cells
* A 5 GHz clock has no isolated bits, so these cells may run slower than the
* data line. They carry a larger varactor and run at 0.4 mA on a longer load.
* Eleven cells give 107.9 ps at slow MOS and passives on a cold die, the
* shortest range of every corner. Wider varactors in ten cells reached the same
* range but slowed the code-127 edges, and at fast HBTs on slow passives the
* comparator clock then stopped crossing zero for 5 ns after a static start.
* The 2.4 um load gives the most range, because a longer load lowers the
* varactors' gate level as much as it adds resistance.
xcell1  ckp  ckn  m1p  m1n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell2  m1p  m1n  m2p  m2n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell3  m2p  m2n  m3p  m3n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell4  m3p  m3n  m4p  m4n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell5  m4p  m4n  m5p  m5n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell6  m5p  m5n  m6p  m6n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell7  m6p  m6n  m7p  m7n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell8  m7p  m7n  m8p  m8n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell9  m8p  m8n  m9p  m9n  vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell10 m9p  m9n  m10p m10n vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xcell11 m10p m10n outp outn vtune vbn vcas vcc gnd delay_cell mt=4 rl=2.4u wv=5u
xdac code6 code5 code4 code3 code2 code1 code0 vtune vbn vcas vcc vdd gnd delay_dac

* wire estimates
cw1p m1p gnd 3f  ; wire estimate, 15 um cell to cell
cw1n m1n gnd 3f  ; wire estimate, 15 um cell to cell
cw2p m2p gnd 3f  ; wire estimate, 15 um cell to cell
cw2n m2n gnd 3f  ; wire estimate, 15 um cell to cell
cw3p m3p gnd 3f  ; wire estimate, 15 um cell to cell
cw3n m3n gnd 3f  ; wire estimate, 15 um cell to cell
cw4p m4p gnd 3f  ; wire estimate, 15 um cell to cell
cw4n m4n gnd 3f  ; wire estimate, 15 um cell to cell
cw5p m5p gnd 3f  ; wire estimate, 15 um cell to cell
cw5n m5n gnd 3f  ; wire estimate, 15 um cell to cell
cw6p m6p gnd 3f  ; wire estimate, 15 um cell to cell
cw6n m6n gnd 3f  ; wire estimate, 15 um cell to cell
cw7p m7p gnd 3f  ; wire estimate, 15 um cell to cell
cw7n m7n gnd 3f  ; wire estimate, 15 um cell to cell
cw8p m8p gnd 3f  ; wire estimate, 15 um cell to cell
cw8n m8n gnd 3f  ; wire estimate, 15 um cell to cell
cw9p m9p gnd 3f  ; wire estimate, 15 um cell to cell
cw9n m9n gnd 3f  ; wire estimate, 15 um cell to cell
cw10p m10p gnd 3f ; wire estimate, 15 um cell to cell
cw10n m10n gnd 3f ; wire estimate, 15 um cell to cell
cwop outp gnd 10f ; wire estimate, 40 um to the comparator clock follower
cwon outn gnd 10f ; wire estimate, 40 um to the comparator clock follower

.ends monitor_delay
