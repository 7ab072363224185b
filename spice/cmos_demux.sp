* ==============================================================================
* cmos_demux.sp  1:4 demultiplexer of eight data and one monitor bit
* ==============================================================================
.subckt cmos_demux d7 d6 d5 d4 d3 d2 d1 d0 m ck
+ word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ mon3 mon2 mon1 mon0 clk312 vdd gnd

* d0..d7 and m are taken on the rising edge of ck. There is no reset, because the
* divider counts correctly from any start state, so the word boundary falls at one
* of four group positions.

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
xckin  ckin  ck   gnd  gnd  sg13_lv_nmos w=1u l=0.13u      ; one cell input, as the converter expects
xckip  ckin  ck   vdd  vdd  sg13_lv_pmos w=2u l=0.13u      ; equal rise and fall
xckpn  ckp   ckin gnd  gnd  sg13_lv_nmos w=2u l=0.13u      ; nine flops, xckbn and 12 fF of wire
xckpp  ckp   ckin vdd  vdd  sg13_lv_pmos w=4u l=0.13u      ; equal rise and fall
xckbn  ckb   ckp  gnd  gnd  sg13_lv_nmos w=3u l=0.13u      ; eleven flops, four gates and 12 fF of wire
xckbp  ckb   ckp  vdd  vdd  sg13_lv_pmos w=6u l=0.13u      ; equal rise and fall
cwckb  ckb   gnd  12f                                      ; wire estimate, 100 um along the slices
cwckp  ckp   gnd  12f                                      ; wire estimate, 100 um along the slices

* ------------------------------------------------------------------------------
* Phase divider
* ------------------------------------------------------------------------------
* A two-bit Johnson counter on the falling edge of ck. Its four states (ab = 00,
* 10, 11, 01) form one cycle, so no state is lost at power-up. Each state is
* decoded into a gated copy of ck, high for the half cycle in which the capture
* flops hold group k.
* The gates are NORs on ckb, which shut through one NMOS as soon as ckb rises.
* A select can only open a NOR by falling, and no counter output falls sooner
* than three gate delays after ckb has risen. The counter has its own lightly
* loaded copy of ckp and flops sized up, so every select has settled well
* before ckb falls again.
xcknn  ckn   ckb  gnd  gnd  sg13_lv_nmos w=0.6u l=0.13u    ; two flops
xcknp  ckn   ckb  vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u    ; equal rise and fall

xdiva  bb    a     ab    ckb   ckn   vdd  gnd  cmos_demux_flop drive=3
xdivb  a     b     bb    ckb   ckn   vdd  gnd  cmos_demux_flop drive=3

xgate0 a     b     ckb   g0    g0b   vdd  gnd  cmos_demux_gate drive=1
xgate1 ab    b     ckb   g1    g1b   vdd  gnd  cmos_demux_gate drive=1
xgate2 ab    bb    ckb   g2    g2b   vdd  gnd  cmos_demux_gate drive=1
xgate3 a     bb    ckb   g3    g3b   vdd  gnd  cmos_demux_gate drive=2
cwg0   g0    gnd  10f                                      ; wire estimate, 80 um across nine slices
cwg0b  g0b   gnd  10f                                      ; wire estimate, 80 um across nine slices
cwg1   g1    gnd  10f                                      ; wire estimate, 80 um across nine slices
cwg1b  g1b   gnd  10f                                      ; wire estimate, 80 um across nine slices
cwg2   g2    gnd  10f                                      ; wire estimate, 80 um across nine slices
cwg2b  g2b   gnd  10f                                      ; wire estimate, 80 um across nine slices
cwg3   g3    gnd  15f                                      ; wire estimate, 120 um to 36 latches
cwg3b  g3b   gnd  15f                                      ; wire estimate, 120 um to 36 latches

* Word clock
* b rises at the falling edge of ck in the middle of the second group, so
* clk312 rises about 1.7 ns after the word has settled and 1.3 ns before it
* next changes.
xclkn  clk312 bb  gnd  gnd  sg13_lv_nmos w=0.6u l=0.13u    ; one clock buffer input of the next stage
xclkp  clk312 bb  vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u    ; equal rise and fall
cwclk  clk312 gnd 5f                                       ; wire estimate, 40 um to the next stage

* ------------------------------------------------------------------------------
* Bit slices
* ------------------------------------------------------------------------------
* Slice i delivers word(i), word(i+8), word(i+16) and word(i+24).
xbit0  d0  word0  word8  word16 word24 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice
xbit1  d1  word1  word9  word17 word25 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice
xbit2  d2  word2  word10 word18 word26 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice
xbit3  d3  word3  word11 word19 word27 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice
xbit4  d4  word4  word12 word20 word28 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice
xbit5  d5  word5  word13 word21 word29 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice
xbit6  d6  word6  word14 word22 word30 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice
xbit7  d7  word7  word15 word23 word31 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice
xbitm  m   mon0   mon1   mon2   mon3   ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd cmos_demux_slice

.ends cmos_demux

* ==============================================================================
* Bit slice
* ==============================================================================
* The capture flop holds group k for one ck cycle. Latch hold(k) takes it in the
* half cycle that g(k) is high, in the middle of that cycle, and keeps it for
* 3.5 cycles. The output latches take the three held groups and group 3 in the
* half cycle that g3 is high, so the whole word changes within that half cycle
* and then holds for 3.5 cycles.
.subckt cmos_demux_slice d w0 w1 w2 w3 ckp ckb g0 g0b g1 g1b g2 g2b g3 g3b vdd gnd
xcap   d     q     qb    ckp   ckb   vdd  gnd  cmos_demux_flop
cwq    q     gnd  3f                                       ; wire estimate, 25 um to the holding latches

* holding latches, storing the complement of d
xhold0 q     h0    g0    g0b   vdd  gnd  cmos_demux_latch drive=1
xhold1 q     h1    g1    g1b   vdd  gnd  cmos_demux_latch drive=1
xhold2 q     h2    g2    g2b   vdd  gnd  cmos_demux_latch drive=1

* output latches
xout0  h0    w0    g3    g3b   vdd  gnd  cmos_demux_latch drive=2
xout1  h1    w1    g3    g3b   vdd  gnd  cmos_demux_latch drive=2
xout2  h2    w2    g3    g3b   vdd  gnd  cmos_demux_latch drive=2
xout3  qb    w3    g3    g3b   vdd  gnd  cmos_demux_latch drive=2
cww0   w0    gnd  4f                                       ; wire estimate, 30 um to the next stage
cww1   w1    gnd  4f                                       ; wire estimate, 30 um to the next stage
cww2   w2    gnd  4f                                       ; wire estimate, 30 um to the next stage
cww3   w3    gnd  4f                                       ; wire estimate, 30 um to the next stage
.ends cmos_demux_slice

* ==============================================================================
* Flop, rising edge of ck
* ==============================================================================
* Clocked inverters in both stages, so an overlap of ck and ckb enables only
* pull-downs or only pull-ups and no data can pass through both stages. The
* divider runs it on the falling edge by swapping the clock phases.
.subckt cmos_demux_flop d q qb ck ckb vdd gnd drive=1
xmpd   mp    d     vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u   ; two in series, matches the NMOS pair
xmpc   m     ck    mp   vdd  sg13_lv_pmos w=0.6u l=0.13u   ; as xmpd
xmnc   m     ckb   mn   gnd  sg13_lv_nmos w=0.3u l=0.13u   ; small load on the converter
xmnd   mn    d     gnd  gnd  sg13_lv_nmos w=0.3u l=0.13u   ; as xmnc
xmkn   mk    m     gnd  gnd  sg13_lv_nmos w=0.15u l=0.13u  ; drives the keeper only
xmkp   mk    m     vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u   ; drives the keeper only
xmwn   m     mk    gnd  gnd  sg13_lv_nmos w=0.15u l=1u     ; keeper, an eighth of the writing stack
xmwp   m     mk    vdd  vdd  sg13_lv_pmos w=0.15u l=1u     ; keeper, weaker still

xspd   sp    m     vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u m={drive} ; as xmpd
xspc   s     ckb   sp   vdd  sg13_lv_pmos w=0.6u l=0.13u m={drive} ; as xmpd
xsnc   s     ck    sn   gnd  sg13_lv_nmos w=0.3u l=0.13u m={drive} ; as xmnc
xsnd   sn    m     gnd  gnd  sg13_lv_nmos w=0.3u l=0.13u m={drive} ; as xmnc
xswn   s     qb    gnd  gnd  sg13_lv_nmos w=0.15u l=1u     ; as xmwn
xswp   s     qb    vdd  vdd  sg13_lv_pmos w=0.15u l=1u     ; as xmwp

xqbn   qb    s     gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u m={drive} ; one output latch, xqn and the keeper
xqbp   qb    s     vdd  vdd  sg13_lv_pmos w=1u l=0.13u m={drive}   ; equal rise and fall
xqn    q     qb    gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u m={drive} ; three holding latches and 3 fF of wire
xqp    q     qb    vdd  vdd  sg13_lv_pmos w=1u l=0.13u m={drive}   ; equal rise and fall
.ends cmos_demux_flop

* ==============================================================================
* Static latch, transparent while en is high
* ==============================================================================
* A transmission gate writes over a weak keeper, so every node is driven at DC
* and through any pause of the clock. Without keepers the held nodes float at
* DC and the operating point fails at the slow corner.
.subckt cmos_demux_latch in out en enb vdd gnd drive=1
xtn    x     en    in   gnd  sg13_lv_nmos w=0.3u l=0.13u   ; fifteen times the keeper's W/L
xtp    x     enb   in   vdd  sg13_lv_pmos w=0.3u l=0.13u   ; as xtn
xon    out   x     gnd  gnd  sg13_lv_nmos w=0.3u l=0.13u m={drive} ; one latch input a unit of drive
xop    out   x     vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u m={drive} ; equal rise and fall
xkn    x     out   gnd  gnd  sg13_lv_nmos w=0.15u l=1u     ; keeper, a fifteenth of the gate
xkp    x     out   vdd  vdd  sg13_lv_pmos w=0.15u l=1u     ; keeper, weaker still
.ends cmos_demux_latch

* ==============================================================================
* Phase gate, high while ckb and both selects are low
* ==============================================================================
.subckt cmos_demux_gate xb yb ckb g gb vdd gnd drive=1
xpx    p1    xb    vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u   ; three in series, light enough for the counter to drive
xpy    p2    yb    p1   vdd  sg13_lv_pmos w=1.2u l=0.13u   ; as xpx
xpc    n     ckb   p2   vdd  sg13_lv_pmos w=1.2u l=0.13u   ; as xpx, ckb next to the output
xnx    n     xb    gnd  gnd  sg13_lv_nmos w=0.3u l=0.13u   ; holds the gate shut between windows
xny    n     yb    gnd  gnd  sg13_lv_nmos w=0.3u l=0.13u   ; as xnx
xnc    n     ckb   gnd  gnd  sg13_lv_nmos w=0.3u l=0.13u   ; shuts the window one NMOS after ckb rises
xnbn   nb    n     gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u   ; light load on the NOR
xnbp   nb    n     vdd  vdd  sg13_lv_pmos w=1u l=0.13u     ; equal rise and fall
xgn    g     nb    gnd  gnd  sg13_lv_nmos w=1u l=0.13u m={drive}   ; nine latches and 10 fF of wire a unit of drive
xgp    g     nb    vdd  vdd  sg13_lv_pmos w=2u l=0.13u m={drive}   ; equal rise and fall
xgbn   gb    g     gnd  gnd  sg13_lv_nmos w=1u l=0.13u m={drive}   ; as xgn
xgbp   gb    g     vdd  vdd  sg13_lv_pmos w=2u l=0.13u m={drive}   ; equal rise and fall
.ends cmos_demux_gate
