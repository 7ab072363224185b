* ==============================================================================
* rx_term.sp  100 Ohm differential termination, weakly biased centre tap
* ==============================================================================
.subckt rx_term inp inn vcc gnd

* termination legs
xlegp inp ctap gnd rppd w=10u l=1.656u     ; 50 Ohm at tt (4.3 sq at 260 Ohm/sq plus 7 Ohm heads), 0.25 mA/um at 2.5 mA peak
xlegn inn ctap gnd rppd w=10u l=1.656u     ; 50 Ohm at tt, matched to the other leg

* centre tap
* The divider sits at the far-end common mode (vcc - 0.25 V), so no DC current
* flows into the line. Its 2 kOhm top and 20 kOhm bottom keep it weak against the
* line and small in current. Both resistors are rppd, so the ratio tracks the corners.
xcap ctap gnd cap_cmim w=36u l=36u         ; 1.95 pF, centre tap about 16 Ohm at 5 GHz
xrtop vcc ctap gnd rppd w=1u l=8.2u        ; 2.2 kOhm, a tenth of the divider
xrbot ctap gnd gnd rppd w=1u l=75.9u       ; 19.8 kOhm, about 0.11 mA from vcc

.ends rx_term
