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
.param delay_code = 96
.param weight0    = -6
.param weight1    = -4
.param weight2    = 12
.param peaking    = 3
.param unity      = 18
.param canceller_unity = {unity}
.param weights_on = 1

* The local transmitter launches its data this long after the serialiser copy
* reaches the canceller, which puts the coupled path inside the delay range.
.param tx_latency_ps = 300
.param aggressor_delay_ps = 0

.include $ROOT/benches/suppression.sp
.include $ROOT/benches/next_stimulus.sp

* ------------------------------------------------------------------------------
* Code sources
* ------------------------------------------------------------------------------
.func bit(code, k) {floor(abs(code)/pow(2, k)) - 2*floor(abs(code)/pow(2, k+1))}
.func negative(code) {code < 0 ? 1 : 0}

vpk1  peak1 0  {vdd*bit(peaking, 1)}
vpk0  peak0 0  {vdd*bit(peaking, 0)}
vus   vws   0  {vdd*negative(unity)}
vu4   vwc4  0  {vdd*bit(unity, 4)}
vu3   vwc3  0  {vdd*bit(unity, 3)}
vu2   vwc2  0  {vdd*bit(unity, 2)}
vu1   vwc1  0  {vdd*bit(unity, 1)}
vu0   vwc0  0  {vdd*bit(unity, 0)}
vd6   dly6  0  {vdd*bit(delay_code, 6)}
vd5   dly5  0  {vdd*bit(delay_code, 5)}
vd4   dly4  0  {vdd*bit(delay_code, 4)}
vd3   dly3  0  {vdd*bit(delay_code, 3)}
vd2   dly2  0  {vdd*bit(delay_code, 2)}
vd1   dly1  0  {vdd*bit(delay_code, 1)}
vd0   dly0  0  {vdd*bit(delay_code, 0)}
vw0s  w0s   0  {vdd*negative(weight0)}
vw04  w0c4  0  {vdd*bit(weight0*weights_on, 4)}
vw03  w0c3  0  {vdd*bit(weight0*weights_on, 3)}
vw02  w0c2  0  {vdd*bit(weight0*weights_on, 2)}
vw01  w0c1  0  {vdd*bit(weight0*weights_on, 1)}
vw00  w0c0  0  {vdd*bit(weight0*weights_on, 0)}
vw1s  w1s   0  {vdd*negative(weight1)}
vw14  w1c4  0  {vdd*bit(weight1*weights_on, 4)}
vw13  w1c3  0  {vdd*bit(weight1*weights_on, 3)}
vw12  w1c2  0  {vdd*bit(weight1*weights_on, 2)}
vw11  w1c1  0  {vdd*bit(weight1*weights_on, 1)}
vw10  w1c0  0  {vdd*bit(weight1*weights_on, 0)}
vw2s  w2s   0  {vdd*negative(weight2)}
vw24  w2c4  0  {vdd*bit(weight2*weights_on, 4)}
vw23  w2c3  0  {vdd*bit(weight2*weights_on, 3)}
vw22  w2c2  0  {vdd*bit(weight2*weights_on, 2)}
vw21  w2c1  0  {vdd*bit(weight2*weights_on, 1)}
vw20  w2c0  0  {vdd*bit(weight2*weights_on, 0)}
vcu4  cwc4  0  {vdd*bit(canceller_unity, 4)}
vcu3  cwc3  0  {vdd*bit(canceller_unity, 3)}
vcu2  cwc2  0  {vdd*bit(canceller_unity, 2)}
vcu1  cwc1  0  {vdd*bit(canceller_unity, 1)}
vcu0  cwc0  0  {vdd*bit(canceller_unity, 0)}

* ------------------------------------------------------------------------------
* Slicer load
* ------------------------------------------------------------------------------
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

xsl1  slp sln vbn_slice vcc 0 slicer_input
xsl2  slp sln vbn_slice vcc 0 slicer_input
xsl3  slp sln vbn_slice vcc 0 slicer_input
xsl4  slp sln vbn_slice vcc 0 slicer_input
xsl5  slp sln vbn_slice vcc 0 slicer_input
cwsp  slp   0  50f                                           ; wire estimate, bus to five comparators
cwsn  sln   0  50f                                           ; wire estimate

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
xdut  dacs dac4 dac3 dac2 dac1 dac0 dutp dutn vbn_canc vcas vccd vdd 0 weight_dac
vqin  qin   0  {vcc-1.05}
xqvga qin qin dutp dutn qop qon vbn_canc vcas vcc 0 vga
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
let off_out = v(slp) - v(sln)
meas tran off_max max off_out from=2n to=14.7n
meas tran off_min min off_out from=2n to=14.7n
let const.next_off = 1000*(off_max - off_min)

alterparam weights_on = 1
reset
tran 1p 14.7n 0 2p
let on_out = v(slp) - v(sln)
meas tran on_max max on_out from=2n to=14.7n
meas tran on_min min on_out from=2n to=14.7n
let next_on = 1000*(on_max - on_min)
let suppression = 20*log10(next_off/next_on)
echo "figure: next_off_mvppd = $&next_off"
echo "figure: next_on_mvppd = $&next_on"
echo "figure: suppression_db = $&suppression"
.endc
.end
