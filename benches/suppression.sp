* ==============================================================================
* suppression.sp  NEXT path of the suppression and canceller benches
* ==============================================================================
* The including deck drives the aggressor (txsp, txsn at the local driver,
* serp, sern at the serialiser copy) and the code nodes, which carry the lane's
* port names, and it loads slp and sln with the slicers.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc   vcc   0  {vcc}
vdd   vdd   0  {vdd}
iref  vcc   iref  100u
rref  vcc   iref  1meg                                   ; output resistance of the reference source
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
* The victim's far end is held at its common mode, so only NEXT reaches the
* summation node.
vfarp farp  0  {vcc-0.25}
vfarn farn  0  {vcc-0.25}
rfarp farp  vicp  50
rfarn farn  vicn  50

rtxp  txsp  aggtxp  50
rtxn  txsn  aggtxn  50

xchan vicp vicn padp padn aggtxp aggtxn channel

* ------------------------------------------------------------------------------
* Victim path
* ------------------------------------------------------------------------------
xpadp padp corep vcc 0 pad_esd
xpadn padn coren vcc 0 pad_esd
xterm corep coren vcc 0 rx_term
xctle corep coren ctp ctn peak1 peak0 vbn_front vcas vcc vdd 0 ctle
xvw   vws vwc4 vwc3 vwc2 vwc1 vwc0 vctlp vctln vbn_sum vcas vcc vdd 0 weight_dac

* ------------------------------------------------------------------------------
* Canceller, fed by the serialiser copy (0.6 Vppd CML, 50 Ohm)
* ------------------------------------------------------------------------------
rserp serp  aggp  50
rsern sern  aggn  50

xcanc aggp aggn cap can cctlp cctln dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ w0s w0c4 w0c3 w0c2 w0c1 w0c0 w1s w1c4 w1c3 w1c2 w1c1 w1c0 w2s w2c4 w2c3 w2c2 w2c1 w2c0
+ cwc4 cwc3 cwc2 cwc1 cwc0 peak1 peak0 vbn_canc vcas vcc vdd 0 canceller

* ------------------------------------------------------------------------------
* Summation node
* ------------------------------------------------------------------------------
xsum  ctp ctn cap can vctlp vctln cctlp cctln slp sln vbn_sum vcas vcc 0 sumnode
