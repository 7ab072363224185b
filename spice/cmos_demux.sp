* ==============================================================================
* cmos_demux.sp  1:4 demultiplexer of eight data and one monitor bit
* ==============================================================================
.subckt cmos_demux d7 d6 d5 d4 d3 d2 d1 d0 m ck
+ word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ mon3 mon2 mon1 mon0 clk312 vdd gnd

* Kit standard cells (sg13g2_stdcell). d0..d7 and m are taken on the rising edge of
* ck. Reset pins are tied off, because the divider counts correctly from any
* start state, so the word boundary falls at one of four group positions.

* ------------------------------------------------------------------------------
* Capture at 1.25 GHz
* ------------------------------------------------------------------------------
* Flops are the smallest drive, each loaded by one or two cell inputs.
xtiec  tiec  vdd gnd sg13g2_tiehi
xbufck ckc   ck  vdd gnd sg13g2_buf_4                ; nine clock pins
xcap0  c0  ckc d0 tiec vdd gnd sg13g2_dfrbpq_1
xcap1  c1  ckc d1 tiec vdd gnd sg13g2_dfrbpq_1
xcap2  c2  ckc d2 tiec vdd gnd sg13g2_dfrbpq_1
xcap3  c3  ckc d3 tiec vdd gnd sg13g2_dfrbpq_1
xcap4  c4  ckc d4 tiec vdd gnd sg13g2_dfrbpq_1
xcap5  c5  ckc d5 tiec vdd gnd sg13g2_dfrbpq_1
xcap6  c6  ckc d6 tiec vdd gnd sg13g2_dfrbpq_1
xcap7  c7  ckc d7 tiec vdd gnd sg13g2_dfrbpq_1
xcapm  cm  ckc m  tiec vdd gnd sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Phase divider
* ------------------------------------------------------------------------------
* A two-bit Johnson counter on the falling edge of ck. Its four states form one
* cycle, so no state is lost at power-up, and its outputs q0, q1, q0n, q1n rise on
* four successive falling edges, half a cycle clear of the capture outputs.
xinvck ckn   ck  vdd gnd sg13g2_inv_2                ; two clock pins, one converter load beside xbufck
xtiep  tiep  vdd gnd sg13g2_tiehi
xdiv0  q0 q0n ckn q1n tiep vdd gnd sg13g2_dfrbp_1
xdiv1  q1 q1n ckn q0  tiep vdd gnd sg13g2_dfrbp_1
xbufp0 p0    q0  vdd gnd sg13g2_buf_2                ; nine clock pins
xbufp1 p1    q1  vdd gnd sg13g2_buf_2                ; nine clock pins
xbufp2 p2    q0n vdd gnd sg13g2_buf_2                ; nine clock pins
xbufp3 p3    q1n vdd gnd sg13g2_buf_8                ; 36 clock pins of the output register
xbufcl clk312 q1 vdd gnd sg13g2_buf_2                ; root of the next stage clock tree

* ------------------------------------------------------------------------------
* Holding registers for groups 0 to 2
* ------------------------------------------------------------------------------
xtieh  tieh  vdd gnd sg13g2_tiehi
xhold00  h00  p0 c0  tieh vdd gnd sg13g2_dfrbpq_1
xhold01  h01  p0 c1  tieh vdd gnd sg13g2_dfrbpq_1
xhold02  h02  p0 c2  tieh vdd gnd sg13g2_dfrbpq_1
xhold03  h03  p0 c3  tieh vdd gnd sg13g2_dfrbpq_1
xhold04  h04  p0 c4  tieh vdd gnd sg13g2_dfrbpq_1
xhold05  h05  p0 c5  tieh vdd gnd sg13g2_dfrbpq_1
xhold06  h06  p0 c6  tieh vdd gnd sg13g2_dfrbpq_1
xhold07  h07  p0 c7  tieh vdd gnd sg13g2_dfrbpq_1
xhold0m  h0m  p0 cm  tieh vdd gnd sg13g2_dfrbpq_1
xhold10  h10  p1 c0  tieh vdd gnd sg13g2_dfrbpq_1
xhold11  h11  p1 c1  tieh vdd gnd sg13g2_dfrbpq_1
xhold12  h12  p1 c2  tieh vdd gnd sg13g2_dfrbpq_1
xhold13  h13  p1 c3  tieh vdd gnd sg13g2_dfrbpq_1
xhold14  h14  p1 c4  tieh vdd gnd sg13g2_dfrbpq_1
xhold15  h15  p1 c5  tieh vdd gnd sg13g2_dfrbpq_1
xhold16  h16  p1 c6  tieh vdd gnd sg13g2_dfrbpq_1
xhold17  h17  p1 c7  tieh vdd gnd sg13g2_dfrbpq_1
xhold1m  h1m  p1 cm  tieh vdd gnd sg13g2_dfrbpq_1
xhold20  h20  p2 c0  tieh vdd gnd sg13g2_dfrbpq_1
xhold21  h21  p2 c1  tieh vdd gnd sg13g2_dfrbpq_1
xhold22  h22  p2 c2  tieh vdd gnd sg13g2_dfrbpq_1
xhold23  h23  p2 c3  tieh vdd gnd sg13g2_dfrbpq_1
xhold24  h24  p2 c4  tieh vdd gnd sg13g2_dfrbpq_1
xhold25  h25  p2 c5  tieh vdd gnd sg13g2_dfrbpq_1
xhold26  h26  p2 c6  tieh vdd gnd sg13g2_dfrbpq_1
xhold27  h27  p2 c7  tieh vdd gnd sg13g2_dfrbpq_1
xhold2m  h2m  p2 cm  tieh vdd gnd sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Output register
* ------------------------------------------------------------------------------
* Group 3 is taken straight from the capture flops, which hold it until the
* next rising edge of ck. word and mon change two ck cycles before clk312 rises,
* so the next stage samples them on that edge with 1.6 ns to either side.
xtieo  tieo  vdd gnd sg13g2_tiehi
xword0  word0  p3 h00 tieo vdd gnd sg13g2_dfrbpq_1
xword1  word1  p3 h01 tieo vdd gnd sg13g2_dfrbpq_1
xword2  word2  p3 h02 tieo vdd gnd sg13g2_dfrbpq_1
xword3  word3  p3 h03 tieo vdd gnd sg13g2_dfrbpq_1
xword4  word4  p3 h04 tieo vdd gnd sg13g2_dfrbpq_1
xword5  word5  p3 h05 tieo vdd gnd sg13g2_dfrbpq_1
xword6  word6  p3 h06 tieo vdd gnd sg13g2_dfrbpq_1
xword7  word7  p3 h07 tieo vdd gnd sg13g2_dfrbpq_1
xword8  word8  p3 h10 tieo vdd gnd sg13g2_dfrbpq_1
xword9  word9  p3 h11 tieo vdd gnd sg13g2_dfrbpq_1
xword10 word10 p3 h12 tieo vdd gnd sg13g2_dfrbpq_1
xword11 word11 p3 h13 tieo vdd gnd sg13g2_dfrbpq_1
xword12 word12 p3 h14 tieo vdd gnd sg13g2_dfrbpq_1
xword13 word13 p3 h15 tieo vdd gnd sg13g2_dfrbpq_1
xword14 word14 p3 h16 tieo vdd gnd sg13g2_dfrbpq_1
xword15 word15 p3 h17 tieo vdd gnd sg13g2_dfrbpq_1
xword16 word16 p3 h20 tieo vdd gnd sg13g2_dfrbpq_1
xword17 word17 p3 h21 tieo vdd gnd sg13g2_dfrbpq_1
xword18 word18 p3 h22 tieo vdd gnd sg13g2_dfrbpq_1
xword19 word19 p3 h23 tieo vdd gnd sg13g2_dfrbpq_1
xword20 word20 p3 h24 tieo vdd gnd sg13g2_dfrbpq_1
xword21 word21 p3 h25 tieo vdd gnd sg13g2_dfrbpq_1
xword22 word22 p3 h26 tieo vdd gnd sg13g2_dfrbpq_1
xword23 word23 p3 h27 tieo vdd gnd sg13g2_dfrbpq_1
xword24 word24 p3 c0  tieo vdd gnd sg13g2_dfrbpq_1
xword25 word25 p3 c1  tieo vdd gnd sg13g2_dfrbpq_1
xword26 word26 p3 c2  tieo vdd gnd sg13g2_dfrbpq_1
xword27 word27 p3 c3  tieo vdd gnd sg13g2_dfrbpq_1
xword28 word28 p3 c4  tieo vdd gnd sg13g2_dfrbpq_1
xword29 word29 p3 c5  tieo vdd gnd sg13g2_dfrbpq_1
xword30 word30 p3 c6  tieo vdd gnd sg13g2_dfrbpq_1
xword31 word31 p3 c7  tieo vdd gnd sg13g2_dfrbpq_1
xmon0   mon0   p3 h0m tieo vdd gnd sg13g2_dfrbpq_1
xmon1   mon1   p3 h1m tieo vdd gnd sg13g2_dfrbpq_1
xmon2   mon2   p3 h2m tieo vdd gnd sg13g2_dfrbpq_1
xmon3   mon3   p3 cm  tieo vdd gnd sg13g2_dfrbpq_1

.ends cmos_demux
