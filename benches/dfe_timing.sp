DFE and HBT demux timing through the clock buffer with PRBS4 check
* ==============================================================================
* dfe_timing.sp  DFE and HBT 1:8 demux, timing margins and bit order
* ==============================================================================
.include $ROOT/spice/levels/dfe.sp
.include $ROOT/spice/levels/demux_hbt.sp
.include $ROOT/benches/slicer_drive.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The clock buffer, the DFE and the demux have their own vcc sources so that
* each one's current can be read. Every block sits on its own group line, as
* in the lane.
vcc      vcc      0 {vcc}
vcc_clk  vcc_clk  0 {vcc}
vcc_dfe  vcc_dfe  0 {vcc}
vcc_dmx  vcc_dmx  0 {vcc}
vdd      vdd      0 {vdd}
iref     vcc iref 100u
rref     vcc iref 1meg
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias

* ------------------------------------------------------------------------------
* Clock, 5 GHz through the clock buffer
* ------------------------------------------------------------------------------
* As in the lane, 1.2 Vppd open circuit behind 50 Ohm per side, 25 ps edges.
* The buffer's outputs carry the four comparators, both decision latches and
* the first divider, so its falling edge is slewed as in the lane.
vckp  ck0p 0 pulse({vcc-0.5} {vcc+0.1} 0 25p 25p 75p 200p)
vckn  ck0n 0 pulse({vcc+0.1} {vcc-0.5} 0 25p 25p 75p 200p)
rckp  ck0p ckp 50
rckn  ck0n ckn 50
xckb  ckp ckn ckep cken vbn_clk vcas vcc_clk 0 clk_buf

* monitor delay input
* The lane's monitor delay line taps the clock pins. Its first cell is the only
* one the pins see, so it stands here with its DAC at mid code.
xmon1 ckp ckn mon1p mon1n vtune vbn_slice vcas vcc 0 delay_cell mt=4 rl=2.4u wv=5u
cw_mon1p mon1p 0 3f                                       ; wire estimate, 15 um cell to cell
cw_mon1n mon1n 0 3f                                       ; wire estimate, 15 um cell to cell
xmdac mdl6 mdl5 mdl4 mdl3 mdl2 mdl1 mdl0 vtune vbn_slice vcas vcc vdd 0 delay_dac
vmdl6 mdl6 0 {vdd}
vmdl5 mdl5 0 0
vmdl4 mdl4 0 0
vmdl3 mdl3 0 0
vmdl2 mdl2 0 0
vmdl1 mdl1 0 0
vmdl0 mdl0 0 0

* ------------------------------------------------------------------------------
* Data, 10 Gb/s PRBS4 through the summation node's loads, 30 ps edges
* ------------------------------------------------------------------------------
* PRBS4 (x^4 + x^3 + 1, register all ones) repeats every 15 bits. The
* differential level of bit n is h0 b(n) + h1 b(n-1) with b = +-1, h0 = 60 mV
* and h1 = 40 mV. Because h1 > h0/2, a comparator with the wrong threshold
* misjudges the inner levels, so the pattern check sees every wrong select.
* A mux output's timing depends on bits n to n-3 (its comparators' levels now
* and one cycle back, and the selects), and the input carries no ISI beyond
* one bit. PRBS4 holds every 4-bit history that moves a mux output, and its odd
* length puts each one on both halves within two periods.
* The data voltage drives a copy of the summation node as a current into its
* loads, so the comparators see the lane's common level and the output
* follower's drive. tdata puts the bit centres on the buffered CK crossings at
* tt, even bits on the rising ones, with the 12 ps from source to pins taken off.
.param tdata = 11p
vdp  dsp 0 pwl(0p -0.01 35p -0.01 65p -0.05 235p -0.05 265p 0.01 335p 0.01 365p -0.01 435p -0.01
+                465p -0.05 535p -0.05 565p 0.01 635p 0.01 665p 0.05 735p 0.05 765p -0.01 835p -0.01
+                865p 0.01 935p 0.01 965p -0.01 1035p -0.01 1065p 0.01 1135p 0.01 1165p 0.05 1435p 0.05
+                1465p -0.01 1500p -0.01) r=0 td={tdata}
vdn  dsn 0 pwl(0p 0.01 35p 0.01 65p 0.05 235p 0.05 265p -0.01 335p -0.01 365p 0.01 435p 0.01
+                465p 0.05 535p 0.05 565p -0.01 635p -0.01 665p -0.05 735p -0.05 765p 0.01 835p 0.01
+                865p -0.01 935p -0.01 965p 0.01 1035p 0.01 1065p -0.01 1135p -0.01 1165p -0.05 1435p -0.05
+                1465p 0.01 1500p 0.01) r=0 td={tdata}
xdrive dsp dsn inp inn vbn_sum vbn_canc vcas vcc vdd 0 slicer_drive

* The lane's summation node also drives the monitor comparator.
cw_inp inp 0 40f                                          ; monitor slicer input and wiring, 125 fF with the four comparators
cw_inn inn 0 40f                                          ; monitor slicer input and wiring, 125 fF with the four comparators

* ------------------------------------------------------------------------------
* Comparator codes
* ------------------------------------------------------------------------------
* Thresholds at +17 and -17 codes, between the inner and outer levels. Trim
* unused.
vevp_trim6   evp_trim6   0 0
vevp_trim6_b evp_trim6_b 0 {vdd}
vevp_trim5   evp_trim5   0 0
vevp_trim5_b evp_trim5_b 0 {vdd}
vevp_trim4   evp_trim4   0 0
vevp_trim4_b evp_trim4_b 0 {vdd}
vevp_trim3   evp_trim3   0 0
vevp_trim3_b evp_trim3_b 0 {vdd}
vevp_trim2   evp_trim2   0 0
vevp_trim2_b evp_trim2_b 0 {vdd}
vevp_trim1   evp_trim1   0 0
vevp_trim1_b evp_trim1_b 0 {vdd}
vevp_trim0   evp_trim0   0 0
vevp_trim0_b evp_trim0_b 0 {vdd}
vevp_thr7    evp_thr7    0 0
vevp_thr7_b  evp_thr7_b  0 {vdd}
vevp_thr6    evp_thr6    0 0
vevp_thr6_b  evp_thr6_b  0 {vdd}
vevp_thr5    evp_thr5    0 0
vevp_thr5_b  evp_thr5_b  0 {vdd}
vevp_thr4    evp_thr4    0 {vdd}
vevp_thr4_b  evp_thr4_b  0 0
vevp_thr3    evp_thr3    0 0
vevp_thr3_b  evp_thr3_b  0 {vdd}
vevp_thr2    evp_thr2    0 0
vevp_thr2_b  evp_thr2_b  0 {vdd}
vevp_thr1    evp_thr1    0 0
vevp_thr1_b  evp_thr1_b  0 {vdd}
vevp_thr0    evp_thr0    0 {vdd}
vevp_thr0_b  evp_thr0_b  0 0
vevn_trim6   evn_trim6   0 0
vevn_trim6_b evn_trim6_b 0 {vdd}
vevn_trim5   evn_trim5   0 0
vevn_trim5_b evn_trim5_b 0 {vdd}
vevn_trim4   evn_trim4   0 0
vevn_trim4_b evn_trim4_b 0 {vdd}
vevn_trim3   evn_trim3   0 0
vevn_trim3_b evn_trim3_b 0 {vdd}
vevn_trim2   evn_trim2   0 0
vevn_trim2_b evn_trim2_b 0 {vdd}
vevn_trim1   evn_trim1   0 0
vevn_trim1_b evn_trim1_b 0 {vdd}
vevn_trim0   evn_trim0   0 0
vevn_trim0_b evn_trim0_b 0 {vdd}
vevn_thr7    evn_thr7    0 {vdd}
vevn_thr7_b  evn_thr7_b  0 0
vevn_thr6    evn_thr6    0 {vdd}
vevn_thr6_b  evn_thr6_b  0 0
vevn_thr5    evn_thr5    0 {vdd}
vevn_thr5_b  evn_thr5_b  0 0
vevn_thr4    evn_thr4    0 0
vevn_thr4_b  evn_thr4_b  0 {vdd}
vevn_thr3    evn_thr3    0 {vdd}
vevn_thr3_b  evn_thr3_b  0 0
vevn_thr2    evn_thr2    0 {vdd}
vevn_thr2_b  evn_thr2_b  0 0
vevn_thr1    evn_thr1    0 {vdd}
vevn_thr1_b  evn_thr1_b  0 0
vevn_thr0    evn_thr0    0 {vdd}
vevn_thr0_b  evn_thr0_b  0 0
vodp_trim6   odp_trim6   0 0
vodp_trim6_b odp_trim6_b 0 {vdd}
vodp_trim5   odp_trim5   0 0
vodp_trim5_b odp_trim5_b 0 {vdd}
vodp_trim4   odp_trim4   0 0
vodp_trim4_b odp_trim4_b 0 {vdd}
vodp_trim3   odp_trim3   0 0
vodp_trim3_b odp_trim3_b 0 {vdd}
vodp_trim2   odp_trim2   0 0
vodp_trim2_b odp_trim2_b 0 {vdd}
vodp_trim1   odp_trim1   0 0
vodp_trim1_b odp_trim1_b 0 {vdd}
vodp_trim0   odp_trim0   0 0
vodp_trim0_b odp_trim0_b 0 {vdd}
vodp_thr7    odp_thr7    0 0
vodp_thr7_b  odp_thr7_b  0 {vdd}
vodp_thr6    odp_thr6    0 0
vodp_thr6_b  odp_thr6_b  0 {vdd}
vodp_thr5    odp_thr5    0 0
vodp_thr5_b  odp_thr5_b  0 {vdd}
vodp_thr4    odp_thr4    0 {vdd}
vodp_thr4_b  odp_thr4_b  0 0
vodp_thr3    odp_thr3    0 0
vodp_thr3_b  odp_thr3_b  0 {vdd}
vodp_thr2    odp_thr2    0 0
vodp_thr2_b  odp_thr2_b  0 {vdd}
vodp_thr1    odp_thr1    0 0
vodp_thr1_b  odp_thr1_b  0 {vdd}
vodp_thr0    odp_thr0    0 {vdd}
vodp_thr0_b  odp_thr0_b  0 0
vodn_trim6   odn_trim6   0 0
vodn_trim6_b odn_trim6_b 0 {vdd}
vodn_trim5   odn_trim5   0 0
vodn_trim5_b odn_trim5_b 0 {vdd}
vodn_trim4   odn_trim4   0 0
vodn_trim4_b odn_trim4_b 0 {vdd}
vodn_trim3   odn_trim3   0 0
vodn_trim3_b odn_trim3_b 0 {vdd}
vodn_trim2   odn_trim2   0 0
vodn_trim2_b odn_trim2_b 0 {vdd}
vodn_trim1   odn_trim1   0 0
vodn_trim1_b odn_trim1_b 0 {vdd}
vodn_trim0   odn_trim0   0 0
vodn_trim0_b odn_trim0_b 0 {vdd}
vodn_thr7    odn_thr7    0 {vdd}
vodn_thr7_b  odn_thr7_b  0 0
vodn_thr6    odn_thr6    0 {vdd}
vodn_thr6_b  odn_thr6_b  0 0
vodn_thr5    odn_thr5    0 {vdd}
vodn_thr5_b  odn_thr5_b  0 0
vodn_thr4    odn_thr4    0 0
vodn_thr4_b  odn_thr4_b  0 {vdd}
vodn_thr3    odn_thr3    0 {vdd}
vodn_thr3_b  odn_thr3_b  0 0
vodn_thr2    odn_thr2    0 {vdd}
vodn_thr2_b  odn_thr2_b  0 0
vodn_thr1    odn_thr1    0 {vdd}
vodn_thr1_b  odn_thr1_b  0 0
vodn_thr0    odn_thr0    0 {vdd}
vodn_thr0_b  odn_thr0_b  0 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdfe inp inn ckep cken dep den dop don
+ evp_trim6 evp_trim5 evp_trim4 evp_trim3 evp_trim2 evp_trim1 evp_trim0 evp_trim6_b evp_trim5_b evp_trim4_b evp_trim3_b evp_trim2_b evp_trim1_b evp_trim0_b evp_thr7 evp_thr6 evp_thr5 evp_thr4 evp_thr3 evp_thr2 evp_thr1 evp_thr0 evp_thr7_b evp_thr6_b evp_thr5_b evp_thr4_b evp_thr3_b evp_thr2_b evp_thr1_b evp_thr0_b
+ evn_trim6 evn_trim5 evn_trim4 evn_trim3 evn_trim2 evn_trim1 evn_trim0 evn_trim6_b evn_trim5_b evn_trim4_b evn_trim3_b evn_trim2_b evn_trim1_b evn_trim0_b evn_thr7 evn_thr6 evn_thr5 evn_thr4 evn_thr3 evn_thr2 evn_thr1 evn_thr0 evn_thr7_b evn_thr6_b evn_thr5_b evn_thr4_b evn_thr3_b evn_thr2_b evn_thr1_b evn_thr0_b
+ odp_trim6 odp_trim5 odp_trim4 odp_trim3 odp_trim2 odp_trim1 odp_trim0 odp_trim6_b odp_trim5_b odp_trim4_b odp_trim3_b odp_trim2_b odp_trim1_b odp_trim0_b odp_thr7 odp_thr6 odp_thr5 odp_thr4 odp_thr3 odp_thr2 odp_thr1 odp_thr0 odp_thr7_b odp_thr6_b odp_thr5_b odp_thr4_b odp_thr3_b odp_thr2_b odp_thr1_b odp_thr0_b
+ odn_trim6 odn_trim5 odn_trim4 odn_trim3 odn_trim2 odn_trim1 odn_trim0 odn_trim6_b odn_trim5_b odn_trim4_b odn_trim3_b odn_trim2_b odn_trim1_b odn_trim0_b odn_thr7 odn_thr6 odn_thr5 odn_thr4 odn_thr3 odn_thr2 odn_thr1 odn_thr0 odn_thr7_b odn_thr6_b odn_thr5_b odn_thr4_b odn_thr3_b odn_thr2_b odn_thr1_b odn_thr0_b
+ vbn_slice vcas vcc_dfe 0 dfe
xdmx dep den dop don ckep cken
+ d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n d7p d7n
+ c125p c125n c125lp c125ln vbn_demux vcas vcc_dmx 0 demux_hbt

* The L1 copy of the 1.25 GHz clock drives one converter's input follower.
cw_c125lp c125lp 0 10f                                    ; converter input and wire estimate
cw_c125ln c125ln 0 10f                                    ; converter input and wire estimate

* next stage, a 0.35 mA latch input on every output and on the clock
xload0 d0p d0n c125p c125n l0p l0n vbn_conv vcas vcc 0 cml_latch itail=0.35m
xload1 d1p d1n c125p c125n l1p l1n vbn_conv vcas vcc 0 cml_latch itail=0.35m
xload2 d2p d2n c125p c125n l2p l2n vbn_conv vcas vcc 0 cml_latch itail=0.35m
xload3 d3p d3n c125p c125n l3p l3n vbn_conv vcas vcc 0 cml_latch itail=0.35m
xload4 d4p d4n c125p c125n l4p l4n vbn_conv vcas vcc 0 cml_latch itail=0.35m
xload5 d5p d5n c125p c125n l5p l5n vbn_conv vcas vcc 0 cml_latch itail=0.35m
xload6 d6p d6n c125p c125n l6p l6n vbn_conv vcas vcc 0 cml_latch itail=0.35m
xload7 d7p d7n c125p c125n l7p l7n vbn_conv vcas vcc 0 cml_latch itail=0.35m
cw_c125p c125p 0 30f                                      ; wire estimate, clock to the converters
cw_c125n c125n 0 30f                                      ; wire estimate, clock to the converters

.control
set num_threads=1
option klu

* Only the vectors that the measurement reads are kept. With every node in the
* plot the crossing loops below took 28 of the bench's 122 CPU seconds at tt.
save v(inp) v(inn) v(xdrive.lanep) v(xdrive.lanen) v(ckep) v(cken) v(xdmx.ip) v(xdmx.in) v(xdmx.qp) v(xdmx.qn) v(xdmx.jp) v(xdmx.jn)
+ v(xdfe.mev_p) v(xdfe.mev_n) v(xdfe.mod_p) v(xdfe.mod_n) v(dep) v(den) v(dop) v(don)
+ v(xdmx.eap) v(xdmx.ean) v(xdmx.ebp) v(xdmx.ebn) v(xdmx.oap) v(xdmx.oan) v(xdmx.obp) v(xdmx.obn)
+ v(c125p) v(c125n) v(d0p) v(d0n) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n)
+ v(d4p) v(d4n) v(d5p) v(d5n) v(d6p) v(d6n) v(d7p) v(d7n)
+ i(vcc_dfe) i(vcc_dmx) i(vcc_clk)

* A Newton operating point fails at the fast corner, so a pseudo-transient of
* 20 ps steps, which starts cleanly from all nodes at zero, gives it.
optran 0 0 0 20p 15n 0

* A 4 ps step limit moved no margin by more than 0.2 ps against 1 ps at tt.
tran 1p 6.25n 0 4p
rusage all

* ------------------------------------------------------------------------------
* Differential waveforms
* ------------------------------------------------------------------------------
let w_ck  = v(ckep) - v(cken)
let w_ii  = v(xdmx.ip) - v(xdmx.in)
let w_qq  = v(xdmx.qp) - v(xdmx.qn)
let w_jj  = v(xdmx.jp) - v(xdmx.jn)
let w_mev = v(xdfe.mev_p) - v(xdfe.mev_n)
let w_mod = v(xdfe.mod_p) - v(xdfe.mod_n)
let w_de  = v(dep) - v(den)
let w_do  = v(dop) - v(don)
let w_ea  = v(xdmx.eap) - v(xdmx.ean)
let w_eb  = v(xdmx.ebp) - v(xdmx.ebn)
let w_oa  = v(xdmx.oap) - v(xdmx.oan)
let w_ob  = v(xdmx.obp) - v(xdmx.obn)
let w_clk = v(c125p) - v(c125n)
let w_b0  = v(d0p) - v(d0n)
let w_b1  = v(d1p) - v(d1n)
let w_b2  = v(d2p) - v(d2n)
let w_b3  = v(d3p) - v(d3n)
let w_b4  = v(d4p) - v(d4n)
let w_b5  = v(d5p) - v(d5n)
let w_b6  = v(d6p) - v(d6n)
let w_b7  = v(d7p) - v(d7n)
let idfe = -mean(i(vcc_dfe)) * 1e3
let idmx = -mean(i(vcc_dmx)) * 1e3
let iclk = -mean(i(vcc_clk)) * 1e3
let input_cm_v = mean(v(inp) + v(inn)) / 2
let lane_cm_v = mean(v(xdrive.lanep) + v(xdrive.lanen)) / 2

* ------------------------------------------------------------------------------
* Crossing times after start-up
* ------------------------------------------------------------------------------
* Each list is counted from the sampled signs first, so every meas below has
* a crossing to find. The DFE window opens at bit 5, once each mux output has
* four bits of history, and spans both halves of every history in the pattern.
* The first read of the demux that carries only sent bits comes near 1.8 ns at
* tt. Its window opens after it and holds five reads, which is the fewest that
* give every output both levels of the pattern at every word offset.
let tdfe   = 0.5n
let tstart = 2n
let tstop  = 6.2n
let count = 0
foreach name ck mev mod ii qq jj de do ea eb oa ob
  let tfrom = tstart
  if count lt 3
    let tfrom = tdfe
  end
  let sgn = w_$name gt 0
  let npt = length(sgn)
  let step = sgn[1,npt-1] - sgn[0,npt-2]
  let inside = (time[1,npt-1] gt tfrom) * (time[1,npt-1] lt tstop)
  let nx = floor(mean(abs(step) * inside) * (npt - 1) + 0.5)
  let xx = vector(nx)
  let k = 1
  while k le nx
    meas tran tx when w_$name=0 cross=$&k from=$&tfrom to=$&tstop
    let xx[k-1] = tx
    let k = k + 1
  end
  let x_$name = xx
  let count = count + 1
end

* CK edges by direction
let sgn = w_ck gt 0
let npt = length(sgn)
let step = sgn[1,npt-1] - sgn[0,npt-2]
let inside = (time[1,npt-1] gt tdfe) * (time[1,npt-1] lt tstop)
let nr = floor(mean((step gt 0) * inside) * (npt - 1) + 0.5)
let nf = floor(mean((step lt 0) * inside) * (npt - 1) + 0.5)
let xx = vector(nr)
let k = 1
while k le nr
  meas tran tx when w_ck=0 rise=$&k from=$&tdfe to=$&tstop
  let xx[k-1] = tx
  let k = k + 1
end
let x_ckr = xx
let xx = vector(nf)
let k = 1
while k le nf
  meas tran tx when w_ck=0 fall=$&k from=$&tdfe to=$&tstop
  let xx[k-1] = tx
  let k = k + 1
end
let x_ckf = xx

* ------------------------------------------------------------------------------
* Setup and hold at every capture latch
* ------------------------------------------------------------------------------
* The even decision latch closes on rising CK and the odd one on falling CK.
* The first-level latches close on both edges of their divider phase, the
* second-level latches on both edges of the 1.25 GHz clock. Margin is the time
* from the last data crossing to the closing crossing (setup) and from there
* to the next data crossing (hold). The latch's own aperture is not taken off.
let c_mev = x_ckr
let c_mod = x_ckf
let c_de  = x_ii
let c_do  = x_qq
let c_ea  = x_jj
let c_eb  = x_jj
let c_oa  = x_jj
let c_ob  = x_jj
foreach name mev mod de do ea eb oa ob
  let dx = x_$name
  let cx = c_$name
  let nd = length(dx)
  let nc = length(cx)
  let su = 1
  let ho = 1
  let judged = 0
  let i = 0
  let j = 0
  while i lt nc
    let tc = cx[i]
    while j lt nd
      if dx[j] gt tc
        break
      end
      let j = j + 1
    end
    if (j gt 0) & (j lt nd)
      if tc - dx[j-1] lt su
        let su = tc - dx[j-1]
      end
      if dx[j] - tc lt ho
        let ho = dx[j] - tc
      end
      let judged = judged + 1
    end
    let i = i + 1
  end
  if judged eq 0
    echo "Error: no $name crossing on both sides of a closing edge"
  end
  let su_$name = su * 1e12
  let ho_$name = ho * 1e12
end

* ------------------------------------------------------------------------------
* DFE loop delay
* ------------------------------------------------------------------------------
* The even mux output is launched by rising CK (even comparators, and the odd
* latch opening onto the select). Its last crossing must come before the even
* latch opens half a CK period later, so the loop delay is the time from the
* launching edge to that last crossing, and the margin is 1 UI less it.
let l_mev = x_ckr
let l_mod = x_ckf
let loop = 0
foreach name mev mod
  let dx = x_$name
  let lx = l_$name
  let nd = length(dx)
  let nl = length(lx)
  let launched = 0
  let i = 0
  while i lt nl
    let j = 0
    while j lt nd
      if (dx[j] gt lx[i]) & (dx[j] lt lx[i] + 200p)
        if dx[j] - lx[i] gt loop
          let loop = dx[j] - lx[i]
        end
        let launched = launched + 1
      end
      let j = j + 1
    end
    let i = i + 1
  end
  if launched eq 0
    echo "Error: no $name crossing after a launching edge"
  end
end
let loop_ps = loop * 1e12
let loop_margin = 100 - loop_ps

* ------------------------------------------------------------------------------
* Bit order
* ------------------------------------------------------------------------------
* d0..d7 are read at each rising crossing of the 1.25 GHz clock and laid end to
* end, d0 first. The stream must match the repeated PRBS4 at one of its 15
* offsets.
compose period values 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1
let sgn = w_clk gt 0
let npt = length(sgn)
let step = sgn[1,npt-1] - sgn[0,npt-2]
let inside = (time[1,npt-1] gt tstart) * (time[1,npt-1] lt tstop)
let ns = floor(mean((step gt 0) * inside) * (npt - 1) + 0.5)
if ns lt 5
  echo "Error: $&ns reads of the demux outputs, 5 needed"
end
let got = vector(8 * ns)
let k = 1
while k le ns
  meas tran ts when w_clk=0 rise=$&k from=$&tstart to=$&tstop
  let m = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran vb find w_b$bit at=$&ts
    let got[8 * (k - 1) + m] = vb gt 0
    let m = m + 1
  end
  let k = k + 1
end
let nbits = 8 * ns
let best = nbits
let bestoff = -1
let off = 0
while off lt 15
  let miss = 0
  let i = 0
  while i lt nbits
    let at = off + i - 15 * floor((off + i) / 15)
    if got[i] ne period[at]
      let miss = miss + 1
      if miss ge best
        break
      end
    end
    let i = i + 1
  end
  if miss lt best
    let best = miss
    let bestoff = off
  end
  let off = off + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let su_dfe = su_mev
if su_mod lt su_dfe
  let su_dfe = su_mod
end
let ho_dfe = ho_mev
if ho_mod lt ho_dfe
  let ho_dfe = ho_mod
end
let su_l1 = su_de
if su_do lt su_l1
  let su_l1 = su_do
end
let ho_l1 = ho_de
if ho_do lt ho_l1
  let ho_l1 = ho_do
end
let su_l2 = su_ea
let ho_l2 = ho_ea
foreach name eb oa ob
  if su_$name lt su_l2
    let su_l2 = su_$name
  end
  if ho_$name lt ho_l2
    let ho_l2 = ho_$name
  end
end
let su_all = su_dfe
if su_l1 lt su_all
  let su_all = su_l1
end
if su_l2 lt su_all
  let su_all = su_l2
end
let ho_all = ho_dfe
if ho_l1 lt ho_all
  let ho_all = ho_l1
end
if ho_l2 lt ho_all
  let ho_all = ho_l2
end
echo "figure: setup_margin_ps = $&su_all"
echo "figure: hold_margin_ps = $&ho_all"
echo "figure: setup_margin_dfe_ps = $&su_dfe"
echo "figure: hold_margin_dfe_ps = $&ho_dfe"
echo "figure: setup_margin_level1_ps = $&su_l1"
echo "figure: hold_margin_level1_ps = $&ho_l1"
echo "figure: setup_margin_level2_ps = $&su_l2"
echo "figure: hold_margin_level2_ps = $&ho_l2"
echo "figure: loop_delay_ps = $&loop_ps"
echo "figure: loop_margin_ps = $&loop_margin"
echo "figure: errors = $&best"
echo "figure: bits = $&nbits"
echo "figure: bit_offset = $&bestoff"
echo "figure: current_dfe_ma = $&idfe"
echo "figure: current_demux_ma = $&idmx"
echo "figure: current_clock_ma = $&iclk"
echo "figure: input_cm_v = $&input_cm_v"
echo "figure: lane_cm_v = $&lane_cm_v"
.endc
.end
