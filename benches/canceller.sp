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
.param canceller_unity = {unity}
.param weights_on = 1

* The local transmitter launches its data this long after the serialiser copy
* reaches the canceller, which puts the coupled path inside the delay range.
.param tx_latency_ps = 230
.param aggressor_delay_ps = 0

.include $ROOT/benches/suppression.sp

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
