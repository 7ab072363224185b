* ==============================================================================
* suppression.sp  NEXT path of the canceller and suppression benches
* ==============================================================================
* The including deck sets the codes as parameters: delay_code, weight0 to
* weight2, weights_on, peaking, unity (victim VGA), canceller_unity,
* tx_latency_ps and aggressor_delay_ps. Weights are signed magnitudes, and
* weights_on = 0 zeroes the three tap magnitudes and nothing else.
.func bit(code, k) {floor(abs(code)/pow(2, k)) - 2*floor(abs(code)/pow(2, k+1))}
.func negative(code) {code < 0 ? 1 : 0}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc   vcc   0  {vcc}
vdd   vdd   0  {vdd}
iref  vcc   iref  100u
rref  vcc   iref  1meg                                   ; output resistance of the reference source
xbias iref vbn_front vbn vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias

* ------------------------------------------------------------------------------
* Aggressor transmitter into the connector, 1.0 Vppd open circuit, 50 Ohm
* ------------------------------------------------------------------------------
* One PRBS7 period (seed 0x7F, 30 ps edges), repeated, launched
* tx_latency_ps after the serialiser copy.
vtxp  txsp  0  pwl(
+ 0p {vcc-0.25+0.25} 30p {vcc-0.25-0.25} 600p {vcc-0.25-0.25} 630p {vcc-0.25+0.25} 700p
+ {vcc-0.25+0.25} 730p {vcc-0.25-0.25} 1200p {vcc-0.25-0.25} 1230p {vcc-0.25+0.25} 1400p
+ {vcc-0.25+0.25} 1430p {vcc-0.25-0.25} 1800p {vcc-0.25-0.25} 1830p {vcc-0.25+0.25} 1900p
+ {vcc-0.25+0.25} 1930p {vcc-0.25-0.25} 2000p {vcc-0.25-0.25} 2030p {vcc-0.25+0.25} 2100p
+ {vcc-0.25+0.25} 2130p {vcc-0.25-0.25} 2400p {vcc-0.25-0.25} 2430p {vcc-0.25+0.25} 2800p
+ {vcc-0.25+0.25} 2830p {vcc-0.25-0.25} 3000p {vcc-0.25-0.25} 3030p {vcc-0.25+0.25} 3100p
+ {vcc-0.25+0.25} 3130p {vcc-0.25-0.25} 3400p {vcc-0.25-0.25} 3430p {vcc-0.25+0.25} 3500p
+ {vcc-0.25+0.25} 3530p {vcc-0.25-0.25} 3600p {vcc-0.25-0.25} 3630p {vcc-0.25+0.25} 3800p
+ {vcc-0.25+0.25} 3830p {vcc-0.25-0.25} 4000p {vcc-0.25-0.25} 4030p {vcc-0.25+0.25} 4300p
+ {vcc-0.25+0.25} 4330p {vcc-0.25-0.25} 4400p {vcc-0.25-0.25} 4430p {vcc-0.25+0.25} 4500p
+ {vcc-0.25+0.25} 4530p {vcc-0.25-0.25} 4600p {vcc-0.25-0.25} 4630p {vcc-0.25+0.25} 4700p
+ {vcc-0.25+0.25} 4730p {vcc-0.25-0.25} 4900p {vcc-0.25-0.25} 4930p {vcc-0.25+0.25} 5400p
+ {vcc-0.25+0.25} 5430p {vcc-0.25-0.25} 5500p {vcc-0.25-0.25} 5530p {vcc-0.25+0.25} 5600p
+ {vcc-0.25+0.25} 5630p {vcc-0.25-0.25} 6000p {vcc-0.25-0.25} 6030p {vcc-0.25+0.25} 6300p
+ {vcc-0.25+0.25} 6330p {vcc-0.25-0.25} 6600p {vcc-0.25-0.25} 6630p {vcc-0.25+0.25} 6700p
+ {vcc-0.25+0.25} 6730p {vcc-0.25-0.25} 6900p {vcc-0.25-0.25} 6930p {vcc-0.25+0.25} 7000p
+ {vcc-0.25+0.25} 7030p {vcc-0.25-0.25} 7200p {vcc-0.25-0.25} 7230p {vcc-0.25+0.25} 7400p
+ {vcc-0.25+0.25} 7430p {vcc-0.25-0.25} 7500p {vcc-0.25-0.25} 7530p {vcc-0.25+0.25} 7700p
+ {vcc-0.25+0.25} 7730p {vcc-0.25-0.25} 7800p {vcc-0.25-0.25} 7830p {vcc-0.25+0.25} 7900p
+ {vcc-0.25+0.25} 7930p {vcc-0.25-0.25} 8000p {vcc-0.25-0.25} 8030p {vcc-0.25+0.25} 8200p
+ {vcc-0.25+0.25} 8230p {vcc-0.25-0.25} 8300p {vcc-0.25-0.25} 8330p {vcc-0.25+0.25} 8700p
+ {vcc-0.25+0.25} 8730p {vcc-0.25-0.25} 8800p {vcc-0.25-0.25} 8830p {vcc-0.25+0.25} 9000p
+ {vcc-0.25+0.25} 9030p {vcc-0.25-0.25} 9300p {vcc-0.25-0.25} 9330p {vcc-0.25+0.25} 9500p
+ {vcc-0.25+0.25} 9530p {vcc-0.25-0.25} 9600p {vcc-0.25-0.25} 9630p {vcc-0.25+0.25} 9700p
+ {vcc-0.25+0.25} 9730p {vcc-0.25-0.25} 9900p {vcc-0.25-0.25} 9930p {vcc-0.25+0.25} 10000p
+ {vcc-0.25+0.25} 10030p {vcc-0.25-0.25} 10100p {vcc-0.25-0.25} 10130p {vcc-0.25+0.25} 10400p
+ {vcc-0.25+0.25} 10430p {vcc-0.25-0.25} 10500p {vcc-0.25-0.25} 10530p {vcc-0.25+0.25} 10800p
+ {vcc-0.25+0.25} 10830p {vcc-0.25-0.25} 11000p {vcc-0.25-0.25} 11030p {vcc-0.25+0.25} 11200p
+ {vcc-0.25+0.25} 11230p {vcc-0.25-0.25} 11400p {vcc-0.25-0.25} 11430p {vcc-0.25+0.25} 11500p
+ {vcc-0.25+0.25} 11530p {vcc-0.25-0.25} 11600p {vcc-0.25-0.25} 11630p {vcc-0.25+0.25} 11700p
+ {vcc-0.25+0.25} 11730p {vcc-0.25-0.25} 11800p {vcc-0.25-0.25} 11830p {vcc-0.25+0.25} 11900p
+ {vcc-0.25+0.25} 11930p {vcc-0.25-0.25} 12000p {vcc-0.25-0.25} 12030p {vcc-0.25+0.25} 12700p
+ {vcc-0.25+0.25} ) td={(aggressor_delay_ps+tx_latency_ps)*1e-12} r=0
vtxn  txsn  0  pwl(
+ 0p {vcc-0.25-0.25} 30p {vcc-0.25+0.25} 600p {vcc-0.25+0.25} 630p {vcc-0.25-0.25} 700p
+ {vcc-0.25-0.25} 730p {vcc-0.25+0.25} 1200p {vcc-0.25+0.25} 1230p {vcc-0.25-0.25} 1400p
+ {vcc-0.25-0.25} 1430p {vcc-0.25+0.25} 1800p {vcc-0.25+0.25} 1830p {vcc-0.25-0.25} 1900p
+ {vcc-0.25-0.25} 1930p {vcc-0.25+0.25} 2000p {vcc-0.25+0.25} 2030p {vcc-0.25-0.25} 2100p
+ {vcc-0.25-0.25} 2130p {vcc-0.25+0.25} 2400p {vcc-0.25+0.25} 2430p {vcc-0.25-0.25} 2800p
+ {vcc-0.25-0.25} 2830p {vcc-0.25+0.25} 3000p {vcc-0.25+0.25} 3030p {vcc-0.25-0.25} 3100p
+ {vcc-0.25-0.25} 3130p {vcc-0.25+0.25} 3400p {vcc-0.25+0.25} 3430p {vcc-0.25-0.25} 3500p
+ {vcc-0.25-0.25} 3530p {vcc-0.25+0.25} 3600p {vcc-0.25+0.25} 3630p {vcc-0.25-0.25} 3800p
+ {vcc-0.25-0.25} 3830p {vcc-0.25+0.25} 4000p {vcc-0.25+0.25} 4030p {vcc-0.25-0.25} 4300p
+ {vcc-0.25-0.25} 4330p {vcc-0.25+0.25} 4400p {vcc-0.25+0.25} 4430p {vcc-0.25-0.25} 4500p
+ {vcc-0.25-0.25} 4530p {vcc-0.25+0.25} 4600p {vcc-0.25+0.25} 4630p {vcc-0.25-0.25} 4700p
+ {vcc-0.25-0.25} 4730p {vcc-0.25+0.25} 4900p {vcc-0.25+0.25} 4930p {vcc-0.25-0.25} 5400p
+ {vcc-0.25-0.25} 5430p {vcc-0.25+0.25} 5500p {vcc-0.25+0.25} 5530p {vcc-0.25-0.25} 5600p
+ {vcc-0.25-0.25} 5630p {vcc-0.25+0.25} 6000p {vcc-0.25+0.25} 6030p {vcc-0.25-0.25} 6300p
+ {vcc-0.25-0.25} 6330p {vcc-0.25+0.25} 6600p {vcc-0.25+0.25} 6630p {vcc-0.25-0.25} 6700p
+ {vcc-0.25-0.25} 6730p {vcc-0.25+0.25} 6900p {vcc-0.25+0.25} 6930p {vcc-0.25-0.25} 7000p
+ {vcc-0.25-0.25} 7030p {vcc-0.25+0.25} 7200p {vcc-0.25+0.25} 7230p {vcc-0.25-0.25} 7400p
+ {vcc-0.25-0.25} 7430p {vcc-0.25+0.25} 7500p {vcc-0.25+0.25} 7530p {vcc-0.25-0.25} 7700p
+ {vcc-0.25-0.25} 7730p {vcc-0.25+0.25} 7800p {vcc-0.25+0.25} 7830p {vcc-0.25-0.25} 7900p
+ {vcc-0.25-0.25} 7930p {vcc-0.25+0.25} 8000p {vcc-0.25+0.25} 8030p {vcc-0.25-0.25} 8200p
+ {vcc-0.25-0.25} 8230p {vcc-0.25+0.25} 8300p {vcc-0.25+0.25} 8330p {vcc-0.25-0.25} 8700p
+ {vcc-0.25-0.25} 8730p {vcc-0.25+0.25} 8800p {vcc-0.25+0.25} 8830p {vcc-0.25-0.25} 9000p
+ {vcc-0.25-0.25} 9030p {vcc-0.25+0.25} 9300p {vcc-0.25+0.25} 9330p {vcc-0.25-0.25} 9500p
+ {vcc-0.25-0.25} 9530p {vcc-0.25+0.25} 9600p {vcc-0.25+0.25} 9630p {vcc-0.25-0.25} 9700p
+ {vcc-0.25-0.25} 9730p {vcc-0.25+0.25} 9900p {vcc-0.25+0.25} 9930p {vcc-0.25-0.25} 10000p
+ {vcc-0.25-0.25} 10030p {vcc-0.25+0.25} 10100p {vcc-0.25+0.25} 10130p {vcc-0.25-0.25} 10400p
+ {vcc-0.25-0.25} 10430p {vcc-0.25+0.25} 10500p {vcc-0.25+0.25} 10530p {vcc-0.25-0.25} 10800p
+ {vcc-0.25-0.25} 10830p {vcc-0.25+0.25} 11000p {vcc-0.25+0.25} 11030p {vcc-0.25-0.25} 11200p
+ {vcc-0.25-0.25} 11230p {vcc-0.25+0.25} 11400p {vcc-0.25+0.25} 11430p {vcc-0.25-0.25} 11500p
+ {vcc-0.25-0.25} 11530p {vcc-0.25+0.25} 11600p {vcc-0.25+0.25} 11630p {vcc-0.25-0.25} 11700p
+ {vcc-0.25-0.25} 11730p {vcc-0.25+0.25} 11800p {vcc-0.25+0.25} 11830p {vcc-0.25-0.25} 11900p
+ {vcc-0.25-0.25} 11930p {vcc-0.25+0.25} 12000p {vcc-0.25+0.25} 12030p {vcc-0.25-0.25} 12700p
+ {vcc-0.25-0.25} ) td={(aggressor_delay_ps+tx_latency_ps)*1e-12} r=0
rtxp  txsp  aggp  50
rtxn  txsn  aggn  50

* victim far end quiet, with an AC source for the VGA gain and a pulse of zero
* height for the victim pulse response
vfar  farcm 0  {vcc-0.25}
vfarp farcm farp dc 0 ac 0.5 pulse(0 0 1n 30p 30p 70p 100n)
vfarn farn  farcm dc 0 ac 0.5 pulse(0 0 1n 30p 30p 70p 100n)
rfarp farp  vicp  50
rfarn farn  vicn  50

xchan vicp vicn padp padn aggp aggn channel

* ------------------------------------------------------------------------------
* Victim path
* ------------------------------------------------------------------------------
xpadp padp corep vcc 0 pad_esd
xpadn padn coren vcc 0 pad_esd
xterm corep coren vcc 0 rx_term
vpk1  pk1   0  {vdd*bit(peaking, 1)}
vpk0  pk0   0  {vdd*bit(peaking, 0)}
xctle corep coren ctlep ctlen pk1 pk0 vbn vcas vcc vdd 0 ctle

vus   us    0  {vdd*negative(unity)}
vu4   u4    0  {vdd*bit(unity, 4)}
vu3   u3    0  {vdd*bit(unity, 3)}
vu2   u2    0  {vdd*bit(unity, 2)}
vu1   u1    0  {vdd*bit(unity, 1)}
vu0   u0    0  {vdd*bit(unity, 0)}
xvdac us u4 u3 u2 u1 u0 vctlp vctln vbn vcas vcc vdd 0 weight_dac

* ------------------------------------------------------------------------------
* Canceller, fed by the serialiser copy of the aggressor (0.6 Vppd CML, 50 Ohm)
* ------------------------------------------------------------------------------
vserp serp  0  pwl(
+ 0p {vcc-0.15+0.15} 30p {vcc-0.15-0.15} 600p {vcc-0.15-0.15} 630p {vcc-0.15+0.15} 700p
+ {vcc-0.15+0.15} 730p {vcc-0.15-0.15} 1200p {vcc-0.15-0.15} 1230p {vcc-0.15+0.15} 1400p
+ {vcc-0.15+0.15} 1430p {vcc-0.15-0.15} 1800p {vcc-0.15-0.15} 1830p {vcc-0.15+0.15} 1900p
+ {vcc-0.15+0.15} 1930p {vcc-0.15-0.15} 2000p {vcc-0.15-0.15} 2030p {vcc-0.15+0.15} 2100p
+ {vcc-0.15+0.15} 2130p {vcc-0.15-0.15} 2400p {vcc-0.15-0.15} 2430p {vcc-0.15+0.15} 2800p
+ {vcc-0.15+0.15} 2830p {vcc-0.15-0.15} 3000p {vcc-0.15-0.15} 3030p {vcc-0.15+0.15} 3100p
+ {vcc-0.15+0.15} 3130p {vcc-0.15-0.15} 3400p {vcc-0.15-0.15} 3430p {vcc-0.15+0.15} 3500p
+ {vcc-0.15+0.15} 3530p {vcc-0.15-0.15} 3600p {vcc-0.15-0.15} 3630p {vcc-0.15+0.15} 3800p
+ {vcc-0.15+0.15} 3830p {vcc-0.15-0.15} 4000p {vcc-0.15-0.15} 4030p {vcc-0.15+0.15} 4300p
+ {vcc-0.15+0.15} 4330p {vcc-0.15-0.15} 4400p {vcc-0.15-0.15} 4430p {vcc-0.15+0.15} 4500p
+ {vcc-0.15+0.15} 4530p {vcc-0.15-0.15} 4600p {vcc-0.15-0.15} 4630p {vcc-0.15+0.15} 4700p
+ {vcc-0.15+0.15} 4730p {vcc-0.15-0.15} 4900p {vcc-0.15-0.15} 4930p {vcc-0.15+0.15} 5400p
+ {vcc-0.15+0.15} 5430p {vcc-0.15-0.15} 5500p {vcc-0.15-0.15} 5530p {vcc-0.15+0.15} 5600p
+ {vcc-0.15+0.15} 5630p {vcc-0.15-0.15} 6000p {vcc-0.15-0.15} 6030p {vcc-0.15+0.15} 6300p
+ {vcc-0.15+0.15} 6330p {vcc-0.15-0.15} 6600p {vcc-0.15-0.15} 6630p {vcc-0.15+0.15} 6700p
+ {vcc-0.15+0.15} 6730p {vcc-0.15-0.15} 6900p {vcc-0.15-0.15} 6930p {vcc-0.15+0.15} 7000p
+ {vcc-0.15+0.15} 7030p {vcc-0.15-0.15} 7200p {vcc-0.15-0.15} 7230p {vcc-0.15+0.15} 7400p
+ {vcc-0.15+0.15} 7430p {vcc-0.15-0.15} 7500p {vcc-0.15-0.15} 7530p {vcc-0.15+0.15} 7700p
+ {vcc-0.15+0.15} 7730p {vcc-0.15-0.15} 7800p {vcc-0.15-0.15} 7830p {vcc-0.15+0.15} 7900p
+ {vcc-0.15+0.15} 7930p {vcc-0.15-0.15} 8000p {vcc-0.15-0.15} 8030p {vcc-0.15+0.15} 8200p
+ {vcc-0.15+0.15} 8230p {vcc-0.15-0.15} 8300p {vcc-0.15-0.15} 8330p {vcc-0.15+0.15} 8700p
+ {vcc-0.15+0.15} 8730p {vcc-0.15-0.15} 8800p {vcc-0.15-0.15} 8830p {vcc-0.15+0.15} 9000p
+ {vcc-0.15+0.15} 9030p {vcc-0.15-0.15} 9300p {vcc-0.15-0.15} 9330p {vcc-0.15+0.15} 9500p
+ {vcc-0.15+0.15} 9530p {vcc-0.15-0.15} 9600p {vcc-0.15-0.15} 9630p {vcc-0.15+0.15} 9700p
+ {vcc-0.15+0.15} 9730p {vcc-0.15-0.15} 9900p {vcc-0.15-0.15} 9930p {vcc-0.15+0.15} 10000p
+ {vcc-0.15+0.15} 10030p {vcc-0.15-0.15} 10100p {vcc-0.15-0.15} 10130p {vcc-0.15+0.15} 10400p
+ {vcc-0.15+0.15} 10430p {vcc-0.15-0.15} 10500p {vcc-0.15-0.15} 10530p {vcc-0.15+0.15} 10800p
+ {vcc-0.15+0.15} 10830p {vcc-0.15-0.15} 11000p {vcc-0.15-0.15} 11030p {vcc-0.15+0.15} 11200p
+ {vcc-0.15+0.15} 11230p {vcc-0.15-0.15} 11400p {vcc-0.15-0.15} 11430p {vcc-0.15+0.15} 11500p
+ {vcc-0.15+0.15} 11530p {vcc-0.15-0.15} 11600p {vcc-0.15-0.15} 11630p {vcc-0.15+0.15} 11700p
+ {vcc-0.15+0.15} 11730p {vcc-0.15-0.15} 11800p {vcc-0.15-0.15} 11830p {vcc-0.15+0.15} 11900p
+ {vcc-0.15+0.15} 11930p {vcc-0.15-0.15} 12000p {vcc-0.15-0.15} 12030p {vcc-0.15+0.15} 12700p
+ {vcc-0.15+0.15} ) td={aggressor_delay_ps*1e-12} r=0
vsern sern  0  pwl(
+ 0p {vcc-0.15-0.15} 30p {vcc-0.15+0.15} 600p {vcc-0.15+0.15} 630p {vcc-0.15-0.15} 700p
+ {vcc-0.15-0.15} 730p {vcc-0.15+0.15} 1200p {vcc-0.15+0.15} 1230p {vcc-0.15-0.15} 1400p
+ {vcc-0.15-0.15} 1430p {vcc-0.15+0.15} 1800p {vcc-0.15+0.15} 1830p {vcc-0.15-0.15} 1900p
+ {vcc-0.15-0.15} 1930p {vcc-0.15+0.15} 2000p {vcc-0.15+0.15} 2030p {vcc-0.15-0.15} 2100p
+ {vcc-0.15-0.15} 2130p {vcc-0.15+0.15} 2400p {vcc-0.15+0.15} 2430p {vcc-0.15-0.15} 2800p
+ {vcc-0.15-0.15} 2830p {vcc-0.15+0.15} 3000p {vcc-0.15+0.15} 3030p {vcc-0.15-0.15} 3100p
+ {vcc-0.15-0.15} 3130p {vcc-0.15+0.15} 3400p {vcc-0.15+0.15} 3430p {vcc-0.15-0.15} 3500p
+ {vcc-0.15-0.15} 3530p {vcc-0.15+0.15} 3600p {vcc-0.15+0.15} 3630p {vcc-0.15-0.15} 3800p
+ {vcc-0.15-0.15} 3830p {vcc-0.15+0.15} 4000p {vcc-0.15+0.15} 4030p {vcc-0.15-0.15} 4300p
+ {vcc-0.15-0.15} 4330p {vcc-0.15+0.15} 4400p {vcc-0.15+0.15} 4430p {vcc-0.15-0.15} 4500p
+ {vcc-0.15-0.15} 4530p {vcc-0.15+0.15} 4600p {vcc-0.15+0.15} 4630p {vcc-0.15-0.15} 4700p
+ {vcc-0.15-0.15} 4730p {vcc-0.15+0.15} 4900p {vcc-0.15+0.15} 4930p {vcc-0.15-0.15} 5400p
+ {vcc-0.15-0.15} 5430p {vcc-0.15+0.15} 5500p {vcc-0.15+0.15} 5530p {vcc-0.15-0.15} 5600p
+ {vcc-0.15-0.15} 5630p {vcc-0.15+0.15} 6000p {vcc-0.15+0.15} 6030p {vcc-0.15-0.15} 6300p
+ {vcc-0.15-0.15} 6330p {vcc-0.15+0.15} 6600p {vcc-0.15+0.15} 6630p {vcc-0.15-0.15} 6700p
+ {vcc-0.15-0.15} 6730p {vcc-0.15+0.15} 6900p {vcc-0.15+0.15} 6930p {vcc-0.15-0.15} 7000p
+ {vcc-0.15-0.15} 7030p {vcc-0.15+0.15} 7200p {vcc-0.15+0.15} 7230p {vcc-0.15-0.15} 7400p
+ {vcc-0.15-0.15} 7430p {vcc-0.15+0.15} 7500p {vcc-0.15+0.15} 7530p {vcc-0.15-0.15} 7700p
+ {vcc-0.15-0.15} 7730p {vcc-0.15+0.15} 7800p {vcc-0.15+0.15} 7830p {vcc-0.15-0.15} 7900p
+ {vcc-0.15-0.15} 7930p {vcc-0.15+0.15} 8000p {vcc-0.15+0.15} 8030p {vcc-0.15-0.15} 8200p
+ {vcc-0.15-0.15} 8230p {vcc-0.15+0.15} 8300p {vcc-0.15+0.15} 8330p {vcc-0.15-0.15} 8700p
+ {vcc-0.15-0.15} 8730p {vcc-0.15+0.15} 8800p {vcc-0.15+0.15} 8830p {vcc-0.15-0.15} 9000p
+ {vcc-0.15-0.15} 9030p {vcc-0.15+0.15} 9300p {vcc-0.15+0.15} 9330p {vcc-0.15-0.15} 9500p
+ {vcc-0.15-0.15} 9530p {vcc-0.15+0.15} 9600p {vcc-0.15+0.15} 9630p {vcc-0.15-0.15} 9700p
+ {vcc-0.15-0.15} 9730p {vcc-0.15+0.15} 9900p {vcc-0.15+0.15} 9930p {vcc-0.15-0.15} 10000p
+ {vcc-0.15-0.15} 10030p {vcc-0.15+0.15} 10100p {vcc-0.15+0.15} 10130p {vcc-0.15-0.15} 10400p
+ {vcc-0.15-0.15} 10430p {vcc-0.15+0.15} 10500p {vcc-0.15+0.15} 10530p {vcc-0.15-0.15} 10800p
+ {vcc-0.15-0.15} 10830p {vcc-0.15+0.15} 11000p {vcc-0.15+0.15} 11030p {vcc-0.15-0.15} 11200p
+ {vcc-0.15-0.15} 11230p {vcc-0.15+0.15} 11400p {vcc-0.15+0.15} 11430p {vcc-0.15-0.15} 11500p
+ {vcc-0.15-0.15} 11530p {vcc-0.15+0.15} 11600p {vcc-0.15+0.15} 11630p {vcc-0.15-0.15} 11700p
+ {vcc-0.15-0.15} 11730p {vcc-0.15+0.15} 11800p {vcc-0.15+0.15} 11830p {vcc-0.15-0.15} 11900p
+ {vcc-0.15-0.15} 11930p {vcc-0.15+0.15} 12000p {vcc-0.15+0.15} 12030p {vcc-0.15-0.15} 12700p
+ {vcc-0.15-0.15} ) td={aggressor_delay_ps*1e-12} r=0
rserp serp  sagp  50
rsern sern  sagn  50

vd6   d6    0  {vdd*bit(delay_code, 6)}
vd5   d5    0  {vdd*bit(delay_code, 5)}
vd4   d4    0  {vdd*bit(delay_code, 4)}
vd3   d3    0  {vdd*bit(delay_code, 3)}
vd2   d2    0  {vdd*bit(delay_code, 2)}
vd1   d1    0  {vdd*bit(delay_code, 1)}
vd0   d0    0  {vdd*bit(delay_code, 0)}
vw0s  w0s   0  {vdd*negative(weight0)}
vw04  w04   0  {vdd*bit(weight0*weights_on, 4)}
vw03  w03   0  {vdd*bit(weight0*weights_on, 3)}
vw02  w02   0  {vdd*bit(weight0*weights_on, 2)}
vw01  w01   0  {vdd*bit(weight0*weights_on, 1)}
vw00  w00   0  {vdd*bit(weight0*weights_on, 0)}
vw1s  w1s   0  {vdd*negative(weight1)}
vw14  w14   0  {vdd*bit(weight1*weights_on, 4)}
vw13  w13   0  {vdd*bit(weight1*weights_on, 3)}
vw12  w12   0  {vdd*bit(weight1*weights_on, 2)}
vw11  w11   0  {vdd*bit(weight1*weights_on, 1)}
vw10  w10   0  {vdd*bit(weight1*weights_on, 0)}
vw2s  w2s   0  {vdd*negative(weight2)}
vw24  w24   0  {vdd*bit(weight2*weights_on, 4)}
vw23  w23   0  {vdd*bit(weight2*weights_on, 3)}
vw22  w22   0  {vdd*bit(weight2*weights_on, 2)}
vw21  w21   0  {vdd*bit(weight2*weights_on, 1)}
vw20  w20   0  {vdd*bit(weight2*weights_on, 0)}

vcu4  cu4   0  {vdd*bit(canceller_unity, 4)}
vcu3  cu3   0  {vdd*bit(canceller_unity, 3)}
vcu2  cu2   0  {vdd*bit(canceller_unity, 2)}
vcu1  cu1   0  {vdd*bit(canceller_unity, 1)}
vcu0  cu0   0  {vdd*bit(canceller_unity, 0)}

xcanc sagp sagn cancp cancn cctlp cctln d6 d5 d4 d3 d2 d1 d0
+ w0s w04 w03 w02 w01 w00 w1s w14 w13 w12 w11 w10 w2s w24 w23 w22 w21 w20
+ cu4 cu3 cu2 cu1 cu0 pk1 pk0 vbn vcas vcc vdd 0 canceller

* ------------------------------------------------------------------------------
* Summation node and its slicer load
* ------------------------------------------------------------------------------
xsum  ctlep ctlen cancp cancn vctlp vctln cctlp cctln sump sumn vbn vcas vcc 0 sumnode

* Each of the five comparators is stood in for by a plain input pair, which
* loads the node harder than the degenerated, cascoded preamp. A copy of the
* preamp, with its cascode bases on vcc, stops the Newton operating point.
.subckt slicer_input inp inn vbn vcc gnd
xqa   ca  inp  e    gnd  npn13G2 Nx=1                         ; same HBT as the comparator input device
xqb   cb  inn  e    gnd  npn13G2 Nx=1
xrla  vcc ca   gnd  rppd w=1u l=2u                            ; 0.6 kOhm, collectors 0.15 V below vcc
xrlb  vcc cb   gnd  rppd w=1u l=2u
xmt   e   vbn  gnd  gnd  sg13_lv_nmos w=4u l=0.5u ng=2 m=5    ; 0.5 mA, near one comparator tail
.ends slicer_input

xsl1  sump sumn vbn vcc 0 slicer_input
xsl2  sump sumn vbn vcc 0 slicer_input
xsl3  sump sumn vbn vcc 0 slicer_input
xsl4  sump sumn vbn vcc 0 slicer_input
xsl5  sump sumn vbn vcc 0 slicer_input
cwsp  sump  0  50f                                           ; wire estimate, bus to five comparators
cwsn  sumn  0  50f                                           ; wire estimate
