* ==============================================================================
* canceller.sp  NEXT canceller from aggressor data to the sum node
* ==============================================================================
.subckt canceller aggp aggn outp outn cctlp cctln
+ dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ w0s w0c4 w0c3 w0c2 w0c1 w0c0
+ w1s w1c4 w1c3 w1c2 w1c1 w1c0
+ w2s w2c4 w2c3 w2c2 w2c1 w2c0
+ ucode4 ucode3 ucode2 ucode1 ucode0
+ peak1 peak0 vbn vcas vcc vdd gnd

* alignment delay and taps
xline aggp aggn t0p t0n t1p t1n t2p t2n dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ vbn vcas vcc vdd gnd delay_line

* tap weights
xw0   w0s w0c4 w0c3 w0c2 w0c1 w0c0 w0p w0n vbn vcas vcc vdd gnd weight_dac
xw1   w1s w1c4 w1c3 w1c2 w1c1 w1c0 w1p w1n vbn vcas vcc vdd gnd weight_dac
xw2   w2s w2c4 w2c3 w2c2 w2c1 w2c0 w2p w2n vbn vcas vcc vdd gnd weight_dac

* filter and CTLE replica
xfir  t0p t0n t1p t1n t2p t2n w0p w0n w1p w1n w2p w2n firp firn vbn vcas vcc gnd fir
xrep  firp firn outp outn peak1 peak0 vbn vcas vcc vdd gnd ctle scale=4

* canceller VGA control
* ucode4..ucode0 carry the victim VGA's unity code, so the canceller VGA in the
* summation node matches the victim VGA. The victim's own DAC is placed by the lane.
xwu   gnd ucode4 ucode3 ucode2 ucode1 ucode0 cctlp cctln vbn vcas vcc vdd gnd weight_dac

cwp   outp gnd 20f                                   ; wire estimate, 80 um to the sum node
cwn   outn gnd 20f                                   ; wire estimate, 80 um to the sum node
.ends canceller
