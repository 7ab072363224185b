canceller testbench: weight DAC transfer and NEXT suppression at the summation node
* ==============================================================================
* canceller.sp  weight DAC transfer and NEXT suppression
* ==============================================================================
.include $ROOT/channel/backplane.sp
.include $ROOT/spice/levels/delay_line.sp
.include $ROOT/spice/levels/fir.sp
.include $ROOT/spice/levels/canceller.sp

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Hand-set codes, the same as lane/hand_codes.toml. Weights are signed
* magnitudes. weights_on = 0 zeroes the three tap weights and nothing else.
.param delay_code = 94
.param weight0    = -5
.param weight1    = -7
.param weight2    = 14
.param peaking    = 3
.param unity      = 18
.param weights_on = 1

* The local transmitter launches its data this long after the serialiser copy
* reaches the canceller, which puts the coupled path inside the delay range.
.param tx_latency_ps = 230

.func bit(code, k) {floor(abs(code)/pow(2, k)) - 2*floor(abs(code)/pow(2, k+1))}
.func negative(code) {code < 0 ? 1 : 0}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc   vcc   0  {vcc}
vdd   vdd   0  {vdd}
iref  vcc   iref  100u
rref  vcc   iref  1meg
xbias iref vbn_front vbn vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias
* ------------------------------------------------------------------------------
* Weight DAC transfer, loaded by a VGA quad
* ------------------------------------------------------------------------------
* Code pins decoded from the swept voltage on vcode (sign and magnitude).
vcode  dcode 0  0
bdacs  dacs  0  v = {vdd}*u(-v(dcode))
bdac4  dac4  0  v = {vdd}*(floor(floor(abs(v(dcode))+0.5)/16) - 2*floor(floor(abs(v(dcode))+0.5)/32))
bdac3  dac3  0  v = {vdd}*(floor(floor(abs(v(dcode))+0.5)/8) - 2*floor(floor(abs(v(dcode))+0.5)/16))
bdac2  dac2  0  v = {vdd}*(floor(floor(abs(v(dcode))+0.5)/4) - 2*floor(floor(abs(v(dcode))+0.5)/8))
bdac1  dac1  0  v = {vdd}*(floor(floor(abs(v(dcode))+0.5)/2) - 2*floor(floor(abs(v(dcode))+0.5)/4))
bdac0  dac0  0  v = {vdd}*(floor(abs(v(dcode))+0.5) - 2*floor(floor(abs(v(dcode))+0.5)/2))
vccdac vccd  0  {vcc}
xdut  dacs dac4 dac3 dac2 dac1 dac0 dutp dutn vbn vcas vccd vdd 0 weight_dac
vqin  qin   0  {vcc-1.05}
xqvga qin qin dutp dutn qop qon vbn vcas vcc 0 vga
xrqp  vcc qop 0 rppd w=4u l=2.8u
xrqn  vcc qon 0 rppd w=4u l=2.8u

* ------------------------------------------------------------------------------
* Aggressor transmitter into the connector, 1.0 Vppd open circuit, 50 Ohm
* ------------------------------------------------------------------------------
* One PRBS7 period (seed 0x7F, 30 ps edges), repeated.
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
+ {vcc-0.25+0.25} ) td={tx_latency_ps*1e-12} r=0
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
+ {vcc-0.25-0.25} ) td={tx_latency_ps*1e-12} r=0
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

vu4   u4    0  {vdd*bit(unity, 4)}
vu3   u3    0  {vdd*bit(unity, 3)}
vu2   u2    0  {vdd*bit(unity, 2)}
vu1   u1    0  {vdd*bit(unity, 1)}
vu0   u0    0  {vdd*bit(unity, 0)}
xvdac 0 u4 u3 u2 u1 u0 vctlp vctln vbn vcas vcc vdd 0 weight_dac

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
+ {vcc-0.15+0.15} ) r=0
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
+ {vcc-0.15-0.15} ) r=0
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

xcanc sagp sagn cancp cancn cctlp cctln d6 d5 d4 d3 d2 d1 d0
+ w0s w04 w03 w02 w01 w00 w1s w14 w13 w12 w11 w10 w2s w24 w23 w22 w21 w20
+ u4 u3 u2 u1 u0 pk1 pk0 vbn vcas vcc vdd 0 canceller

* ------------------------------------------------------------------------------
* Summation node and its slicer load
* ------------------------------------------------------------------------------
xsum  ctlep ctlen cancp cancn vctlp vctln cctlp cctln sump sumn vbn vcas vcc 0 sumnode

* Five slicer input pairs (copy of the comparator input stage) and 50 fF of
* wire per side
.subckt slicer_input inp inn vbn vcc gnd
xqa  ca  inp  e  gnd npn13G2 Nx=1
xqb  cb  inn  e  gnd npn13G2 Nx=1
xrla vcc ca   gnd rppd w=1u l=2u
xrlb vcc cb   gnd rppd w=1u l=2u
xmt  e   vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
.ends slicer_input

xsl1  sump sumn vbn vcc 0 slicer_input
xsl2  sump sumn vbn vcc 0 slicer_input
xsl3  sump sumn vbn vcc 0 slicer_input
xsl4  sump sumn vbn vcc 0 slicer_input
xsl5  sump sumn vbn vcc 0 slicer_input
cwsp  sump  0  50f
cwsn  sumn  0  50f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Weight DAC transfer at code -31 and from -1 to +31
* ------------------------------------------------------------------------------
* Every code change takes a gmin-stepped operating point of the whole deck, so
* the sweep covers the magnitude steps and the sign change, not both signs.
setplot const
let next_off = 0
let negative_fs = 0
dc vcode -31 -31 1
let const.negative_fs = v(dutp) - v(dutn)
dc vcode -1 31 1
let transfer = v(dutp) - v(dutn)
let lsb = (transfer[32] - transfer[0])/32
let steps = transfer[1,32] - transfer[0,31]
let dnl = abs(steps/lsb - 1)
let dnl_worst = vecmax(dnl)
let fs_mv = 1000*transfer[32]
let symmetry_mv = 1000*(transfer[32] + negative_fs)
let dac_ma = -1000*mean(i(vccdac))
echo "figure: wdac_fs_mv = $&fs_mv"
echo "figure: wdac_dnl_lsb = $&dnl_worst"
echo "figure: wdac_ma = $&dac_ma"
echo "figure: wdac_sign_error_mv = $&symmetry_mv"

* ------------------------------------------------------------------------------
* NEXT at the summation output, weights zeroed and at the hand codes
* ------------------------------------------------------------------------------
* The last whole PRBS7 period is measured, after 2 ns of settling.
alterparam weights_on = 0
reset
tran 1p 14.7n 0 2p
let off_out = v(sump) - v(sumn)
meas tran off_max max off_out from=2n to=14.7n
meas tran off_min min off_out from=2n to=14.7n
let const.next_off = 1000*(off_max - off_min)

alterparam weights_on = 1
reset
tran 1p 14.7n 0 2p
let on_out = v(sump) - v(sumn)
meas tran on_max max on_out from=2n to=14.7n
meas tran on_min min on_out from=2n to=14.7n
let next_on = 1000*(on_max - on_min)
let suppression = 20*log10(next_off/next_on)
echo "figure: next_off_mvppd = $&next_off"
echo "figure: next_on_mvppd = $&next_on"
echo "figure: suppression_db = $&suppression"
.endc
.end
