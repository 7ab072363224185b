* ==============================================================================
* front_end.sp  pads, CTLE, canceller and summation node as the lane wires them
* ==============================================================================
xpadp padp corep vcc 0 pad_esd
xpadn padn coren vcc 0 pad_esd
xterm corep coren vcc 0 rx_term
xctle corep coren ctp ctn peak1 peak0 vbn_front vcas vcc vdd 0 ctle
xcanc aggp aggn cap can cctlp cctln dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ w0s w0c4 w0c3 w0c2 w0c1 w0c0 w1s w1c4 w1c3 w1c2 w1c1 w1c0 w2s w2c4 w2c3 w2c2 w2c1 w2c0
+ cwc4 cwc3 cwc2 cwc1 cwc0 peak1 peak0 vbn_canc vcas vcc vdd 0 canceller
xvw vws vwc4 vwc3 vwc2 vwc1 vwc0 vctlp vctln vbn_sum vcas vcc vdd 0 weight_dac
xsum ctp ctn cap can vctlp vctln cctlp cctln slp sln vbn_sum vcas vcc 0 sumnode
