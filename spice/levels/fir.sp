* ==============================================================================
* fir.sp  three-tap VGA filter of the canceller
* ==============================================================================
.subckt fir t0p t0n t1p t1n t2p t2n w0p w0n w1p w1n w2p w2n outp outn vbn vcas vcc gnd

* followers and load
xload t0p t0n t1p t1n t2p t2n s0p s0n s1p s1n s2p s2n outp outn vbn vcas vcc gnd fir_load

* tap VGAs
xv0   s0p s0n w0p w0n outp outn vbn vcas vcc gnd vga
xv1   s1p s1n w1p w1n outp outn vbn vcas vcc gnd vga
xv2   s2p s2n w2p w2n outp outn vbn vcas vcc gnd vga

cwp   outp gnd 10f                                   ; wire estimate, 40 um to the replica
cwn   outn gnd 10f                                   ; wire estimate, 40 um to the replica
.ends fir
