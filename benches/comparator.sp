comparator bench: clock to output, DAC steps, sensitivity and supply current
* ==============================================================================
* comparator.sp  slicer and clock buffer testbench
* ==============================================================================
.include $ROOT/benches/slicer_drive.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvcc   vcc      0        {vcc}
vvdd   vdd      0        {vdd}
iref   vcc      iref     100u
rref   vcc      iref     1meg
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn vbn_demux vbn_conv vcas vcc vdd 0 bias

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* 5 GHz, 1.2 Vppd open circuit behind 50 Ohm per side, so 0.6 Vppd at the
* terminated input, common mode vcc - 0.2 V, 25 ps edges.
.param tclock = 50p
vckp   ckp_src  0        pulse({vcc-0.5} {vcc+0.1} {tclock} 25p 25p 75p 200p)
vckn   ckn_src  0        pulse({vcc+0.1} {vcc-0.5} {tclock} 25p 25p 75p 200p)
rckp   ckp_src  ckp      50
rckn   ckn_src  ckn      50
vicb   vcc      vcc_clock 0
xclock ckp      ckn      ck2p     ck2n  vbn  vcas  vcc_clock  0  clk_buf

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* 10 Gb/s with 25 ps edges, as a differential voltage that a copy of the
* summation node turns into current in its loads, so the slicer sees the
* lane's common level and the output follower's drive. The sampled bits
* alternate between off + amp and off - amp, and the bit ahead of each one
* sits at the opposite level (off -+ odd). tdata centres the sampled bits on
* the rising clock edges at the comparator pins. A lead-in holds the input at
* off for the operating point, because the self-heating of the input pair
* keeps any imbalance there for nanoseconds and would show as offset. The DC
* tests step voffp and voffn during the run.
.param off = 0  amp = 0.14  odd = 0.14  tdata = 10p
vdp    dp_src   0       pwl(0 {-odd/2} 25p {amp/2} 100p {amp/2}
+                           125p {odd/2} 200p {odd/2} 225p {-amp/2}
+                           300p {-amp/2} 325p {-odd/2} 400p {-odd/2})
+                           r=0 td={tdata}
vdn    dn_src   0       pwl(0 {odd/2} 25p {-amp/2} 100p {-amp/2}
+                           125p {-odd/2} 200p {-odd/2} 225p {amp/2}
+                           300p {amp/2} 325p {odd/2} 400p {odd/2})
+                           r=0 td={tdata}
vleadp dp_lead  dp_src  pwl(0 {odd/2} 20p {odd/2} 45p 0)
vleadn dn_lead  dn_src  pwl(0 {-odd/2} 20p {-odd/2} 45p 0)
voffp  dp_set   dp_lead {off/2}
voffn  dn_set   dn_lead {-off/2}
xdrive dp_set   dn_set  dp dn vbn_sum vbn_canc vcas vcc vdd 0 slicer_drive

* The lane's summation node also drives the other four slicers.
cwdp   dp       0       100f                                  ; four slicer inputs and wiring, 125 fF with the one under test
cwdn   dn       0       100f                                  ; four slicer inputs and wiring, 125 fF with the one under test

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
.param thr = 0  trim = 0
.param ut = {thr+256}  um = {trim+128}
vthr7    thr7     0  {vdd*(floor(ut/128)-2*floor(ut/256))}
vthr7_b  thr7_b   0  {vdd*(1-(floor(ut/128)-2*floor(ut/256)))}
vthr6    thr6     0  {vdd*(floor(ut/64)-2*floor(ut/128))}
vthr6_b  thr6_b   0  {vdd*(1-(floor(ut/64)-2*floor(ut/128)))}
vthr5    thr5     0  {vdd*(floor(ut/32)-2*floor(ut/64))}
vthr5_b  thr5_b   0  {vdd*(1-(floor(ut/32)-2*floor(ut/64)))}
vthr4    thr4     0  {vdd*(floor(ut/16)-2*floor(ut/32))}
vthr4_b  thr4_b   0  {vdd*(1-(floor(ut/16)-2*floor(ut/32)))}
vthr3    thr3     0  {vdd*(floor(ut/8)-2*floor(ut/16))}
vthr3_b  thr3_b   0  {vdd*(1-(floor(ut/8)-2*floor(ut/16)))}
vthr2    thr2     0  {vdd*(floor(ut/4)-2*floor(ut/8))}
vthr2_b  thr2_b   0  {vdd*(1-(floor(ut/4)-2*floor(ut/8)))}
vthr1    thr1     0  {vdd*(floor(ut/2)-2*floor(ut/4))}
vthr1_b  thr1_b   0  {vdd*(1-(floor(ut/2)-2*floor(ut/4)))}
vthr0    thr0     0  {vdd*(ut-2*floor(ut/2))}
vthr0_b  thr0_b   0  {vdd*(1-(ut-2*floor(ut/2)))}
vtrim6   trim6    0  {vdd*(floor(um/64)-2*floor(um/128))}
vtrim6_b trim6_b  0  {vdd*(1-(floor(um/64)-2*floor(um/128)))}
vtrim5   trim5    0  {vdd*(floor(um/32)-2*floor(um/64))}
vtrim5_b trim5_b  0  {vdd*(1-(floor(um/32)-2*floor(um/64)))}
vtrim4   trim4    0  {vdd*(floor(um/16)-2*floor(um/32))}
vtrim4_b trim4_b  0  {vdd*(1-(floor(um/16)-2*floor(um/32)))}
vtrim3   trim3    0  {vdd*(floor(um/8)-2*floor(um/16))}
vtrim3_b trim3_b  0  {vdd*(1-(floor(um/8)-2*floor(um/16)))}
vtrim2   trim2    0  {vdd*(floor(um/4)-2*floor(um/8))}
vtrim2_b trim2_b  0  {vdd*(1-(floor(um/4)-2*floor(um/8)))}
vtrim1   trim1    0  {vdd*(floor(um/2)-2*floor(um/4))}
vtrim1_b trim1_b  0  {vdd*(1-(floor(um/2)-2*floor(um/4)))}
vtrim0   trim0    0  {vdd*(um-2*floor(um/2))}
vtrim0_b trim0_b  0  {vdd*(1-(um-2*floor(um/2)))}

* ------------------------------------------------------------------------------
* Comparator under test and its mux input
* ------------------------------------------------------------------------------
vicmp  vcc      vcc_dut  0
xdut   dp dn ck2p ck2n qp qn trim6 trim5 trim4 trim3 trim2 trim1 trim0
+      trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0
+      thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b vbn vcas vcc_dut 0 comparator

* copy of the DFE mux data stage, select held on
vsel   sel      0        {vcc-0.9}
xrmxp  vcc      mux_p    0        rppd w=1u l=1.6u
xrmxn  vcc      mux_n    0        rppd w=1u l=1.6u
xqmxp  mux_n    qp       mux_e    0  npn13G2 Nx=1
xqmxn  mux_p    qn       mux_e    0  npn13G2 Nx=1
xqmxs  mux_e    sel      mux_t    0  npn13G2 Nx=1
xmmxt  mux_t    vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5

* ------------------------------------------------------------------------------
* Rest of the clock load
* ------------------------------------------------------------------------------
* Three more DFE comparators (one on the rising and two on the falling edge),
* the first divider and the monitor delay line, each as its clock input stage.
* A comparator or a divider loads the clock with two clock pairs, the delay
* line with one input pair.

* comparator 2
xqk1a  vcc      ck2p     k1a      0  npn13G2 Nx=1
xqk1b  vcc      ck2n     k1a      0  npn13G2 Nx=1
xmk1a  k1a      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5
xqk1c  vcc      ck2p     k1b      0  npn13G2 Nx=1
xqk1d  vcc      ck2n     k1b      0  npn13G2 Nx=1
xmk1b  k1b      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5

* comparator 3
xqk2a  vcc      ck2p     k2a      0  npn13G2 Nx=1
xqk2b  vcc      ck2n     k2a      0  npn13G2 Nx=1
xmk2a  k2a      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5
xqk2c  vcc      ck2p     k2b      0  npn13G2 Nx=1
xqk2d  vcc      ck2n     k2b      0  npn13G2 Nx=1
xmk2b  k2b      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5

* comparator 4
xqk3a  vcc      ck2p     k3a      0  npn13G2 Nx=1
xqk3b  vcc      ck2n     k3a      0  npn13G2 Nx=1
xmk3a  k3a      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5
xqk3c  vcc      ck2p     k3b      0  npn13G2 Nx=1
xqk3d  vcc      ck2n     k3b      0  npn13G2 Nx=1
xmk3b  k3b      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5

* first divider
xqd1a  vcc      ck2p     d1a      0  npn13G2 Nx=1
xqd1b  vcc      ck2n     d1a      0  npn13G2 Nx=1
xmd1a  d1a      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5
xqd1c  vcc      ck2p     d1b      0  npn13G2 Nx=1
xqd1d  vcc      ck2n     d1b      0  npn13G2 Nx=1
xmd1b  d1b      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=5

* monitor delay line
xqmda  vcc      ck2p     mda      0  npn13G2 Nx=1
xqmdb  vcc      ck2n     mda      0  npn13G2 Nx=1
xmmda  mda      vbn      0        0  sg13_lv_nmos w=4u l=0.5u ng=2 m=7

.control
set num_threads=1

* The HBT self-heating nodes make a plain Newton start from zero fail, so
* every operating point is found by a 15 ns transient from zero instead,
* a few times the slicer bias line's settling on the bias bench. Steps of 50 ps
* or more diverge from zero, so it takes 20 ps. A reset clears
* this setting, so it follows every reset.
optran 0 0 0 20p 15n 0

* ------------------------------------------------------------------------------
* Clock to output
* ------------------------------------------------------------------------------
* A first run finds the buffer delay and the summation node's delay, so that
* the data is centred on the edges at the comparator pins. Results are kept in
* variables because every run starts a new plot.
tran 2p 0.6n
let ckd = v(ck2p) - v(ck2n)
let sent = v(dp_set) - v(dn_set)
let pins = v(dp) - v(dn)
meas tran tedge when ckd=0 rise=2
meas tran tsent when sent=0 fall=1 td=100p
meas tran tpins when pins=0 fall=1 td=100p
let shift = tedge - 262.5p - (tpins - tsent)
alterparam tdata = $&shift
reset
optran 0 0 0 20p 15n 0
tran 1p 1.3n
let ckd = v(ck2p) - v(ck2n)
let qd = v(qp) - v(qn)
meas tran te4 when ckd=0 rise=4
meas tran te5 when ckd=0 rise=5
meas tran tq4 when qd=0 cross=1 td=$&te4
meas tran tq5 when qd=0 cross=1 td=$&te5
meas tran icmp avg i(vicmp) from=$&te4 to=$&te5
meas tran icb avg i(vicb) from=$&te4 to=$&te5
let tsw = te5 + 150p
meas tran swing find qd at=$&tsw
let tcq = max(tq4 - te4, tq5 - te5)
let first = te4 - 600p
let tcq_ps = tcq*1e12
let itotal_ma = icmp*1e3
let clkbuf_ma = icb*1e3
let swing_mv = abs(swing)*1e3
echo "figure: tcq_ps = $&tcq_ps"
echo "figure: itotal_ma = $&itotal_ma"
echo "figure: clkbuf_ma = $&clkbuf_ma"
echo "figure: swing_mv = $&swing_mv"
set tcq = "$&tcq"
set first = "$&first"
set swing = "$&swing"

* ------------------------------------------------------------------------------
* DAC steps
* ------------------------------------------------------------------------------
* Trip points are found by bisection of a DC input in one run, which stops at
* set times to read the output and step the input. Every bisection step takes
* two edges. The first sees the input plus pre, which fixes the previous
* decision, and the second decides on the input alone and is read 120 ps later
* with the slave holding. Cases 0 and 1 differ only in the sign of pre and give
* the offset and the hysteresis. Cases 2 and 3 give the threshold step and
* cases 4 and 5 the trim step, all with a negative pre. Each case starts with
* one step to settle its new code. The search windows follow the nominal steps,
* and a result at a window edge stops the run.
alterparam amp = 0
alterparam odd = 0
alterparam off = 0
reset
optran 0 0 0 20p 15n 0
let step = 0
while step < 66
  let tset = $first + step*400p + 50p
  let tread = tset + 270p
  stop when time = $&tset
  stop when time = $&tread
  let step = step + 1
end
let tend = $first + 66*400p
tran 4p $&tend

* The run has its own plot, so the tables are made here. Negative entries
* are bracketed, because compose reads a space before a minus sign as a
* subtraction.

compose case_low  values (-0.02) (-0.02) 0.14   (-0.27) 0.12   (-0.24)
compose case_high values 0.02    0.02    0.27   (-0.14) 0.24   (-0.12)
compose case_pre  values (-10m)  10m     (-10m) (-10m)  (-10m) (-10m)
compose case_thr  values 0       0       100    (-100)  0      0
compose case_trim values 0       0       0      0       63     (-64)
let trips = vector(6)
let vddv = @vvdd[dc]
let lo = case_low[0]
let hi = case_high[0]
let step = 0
while step < 66
  let case = floor(step/11)
  let index = step - 11*case
  let mid = (lo + hi)/2
  let half = mid/2
  alter voffp dc = $&half
  let half = -mid/2
  alter voffn dc = $&half
  resume
  let last = length(time) - 1
  let decision = v(qp)[last] - v(qn)[last]
  if index > 0
    if decision > 0
      let hi = mid
    else
      let lo = mid
    end
  end
  if index = 10
    let trips[case] = (lo + hi)/2
    if abs(trips[case] - case_low[case]) < 0.5m
      echo "Error: trip point of case $&case at the low end of its window"
    end
    if abs(trips[case] - case_high[case]) < 0.5m
      echo "Error: trip point of case $&case at the high end of its window"
    end
    if case < 5
      let case = case + 1
      let lo = case_low[case]
      let hi = case_high[case]
      * Braces keep the suffix off the variable name, which ngspice would
      * otherwise read as source_b.
      let code = case_thr[case] + 256
      let weight = 128
      foreach source vthr7 vthr6 vthr5 vthr4 vthr3 vthr2 vthr1 vthr0
        let level = vddv*(floor(code/weight) - 2*floor(code/(2*weight)))
        let inverse = vddv - level
        alter $source dc = $&level
        alter {$source}_b dc = $&inverse
        let weight = weight/2
      end
      let code = case_trim[case] + 128
      let weight = 64
      foreach source vtrim6 vtrim5 vtrim4 vtrim3 vtrim2 vtrim1 vtrim0
        let level = vddv*(floor(code/weight) - 2*floor(code/(2*weight)))
        let inverse = vddv - level
        alter $source dc = $&level
        alter {$source}_b dc = $&inverse
        let weight = weight/2
      end
    end
  end
  let next = (lo + hi)/2 + case_pre[case]
  let half = next/2
  alter voffp dc = $&half
  let half = -next/2
  alter voffn dc = $&half
  resume
  let step = step + 1
end

let thr_lsb_mv = (trips[2] - trips[3])/200*1e3
let trim_lsb_mv = (trips[4] - trips[5])/127*1e3
let offset_mv = (trips[0] + trips[1])/2*1e3
let hysteresis_mv = (trips[0] - trips[1])*1e3
set thr_lsb = "$&thr_lsb_mv"
set trim_lsb = "$&trim_lsb_mv"
set offset = "$&offset_mv"
set hysteresis = "$&hysteresis_mv"
let centre = (trips[0] + trips[1])/2
set centre = "$&centre"

* ------------------------------------------------------------------------------
* Sensitivity
* ------------------------------------------------------------------------------
* Sampled bits alternate at +-amp around the trip point, each after a 140 mV
* bit of the opposite sign. A pass needs the decisions of the third to sixth
* edges to reach half the output swing within tcq + 60 ps of their edges. The
* smallest passing amp is found by bisection on a log scale from 0.1 to 40 mV,
* to within 10 %.
alterparam off = $centre
alterparam odd = 0.14
let lo = ln(0.1m)
let hi = ln(40m)
set lo = "$&lo"
set hi = "$&hi"
repeat 6
  let mid = ($lo + $hi)/2
  let amp = exp(mid)
  set mid = "$&mid"
  alterparam amp = $&amp
  reset
  optran 0 0 0 20p 15n 0
  tran 2p 1.2n
  set pass = 1
  let k = 2
  while k < 6
    let tcheck = $first + k*200p + $tcq + 60p
    meas tran qcp find v(qp) at=$&tcheck
    meas tran qcn find v(qn) at=$&tcheck
    let sign = 1 - 2*(k - 2*floor(k/2))
    if (qcp - qcn)*sign < abs($swing)/2
      set pass = 0
    end
    let k = k + 1
  end
  if $pass = 1
    set hi = $mid
  else
    set lo = $mid
  end
end
let sensitivity_mv = exp($hi)*1e3
set sensitivity = "$&sensitivity_mv"

* ------------------------------------------------------------------------------
* Input level and input tails
* ------------------------------------------------------------------------------
* The input is held at balance, then at +0.3 V and -0.3 V, the bottom of a
* 0.6 Vppd swing on each side in turn, for 3 ns each, which covers the input
* pair's self-heating. Each tail's current is averaged over one clock period
* there, and benches/slicer_level.py compares the bottom with balance.
alterparam amp = 0
alterparam odd = 0
alterparam off = 0
reset
optran 0 0 0 20p 15n 0
delete all
save all @n.xdut.xmtp.nsg13_lv_nmos[ids] @n.xdut.xmtn.nsg13_lv_nmos[ids]
stop when time = 3n
stop when time = 6n
tran 4p 9n
alter voffp dc = 0.15
alter voffn dc = -0.15
resume
alter voffp dc = -0.15
alter voffn dc = 0.15
resume
let tailp = @n.xdut.xmtp.nsg13_lv_nmos[ids]
let tailn = @n.xdut.xmtn.nsg13_lv_nmos[ids]
let level = (v(dp) + v(dn))/2
let pinsdiff = v(dp) - v(dn)
meas tran input_cm avg level from=2.8n to=3n
let lane = (v(xdrive.lanep) + v(xdrive.lanen))/2
meas tran lane_cm avg lane from=2.8n to=3n
meas tran tailp_mid avg tailp from=2.8n to=3n
meas tran tailn_mid avg tailn from=2.8n to=3n
meas tran swing_high avg pinsdiff from=5.8n to=6n
meas tran tailn_low avg tailn from=5.8n to=6n
meas tran drainn_low avg v(xdut.emit_n) from=5.8n to=6n
meas tran swing_low avg pinsdiff from=8.8n to=9n
meas tran tailp_low avg tailp from=8.8n to=9n
meas tran drainp_low avg v(xdut.emit_p) from=8.8n to=9n
meas tran drain_mid avg v(xdut.emit_p) from=2.8n to=3n
if abs(swing_high - 0.3) > 0.015
  echo "Error: $&swing_high V at the pins for a 0.3 V step"
end
if abs(swing_low + 0.3) > 0.015
  echo "Error: $&swing_low V at the pins for a -0.3 V step"
end

* DAC steps, offset and sensitivity are referred to the comparator pins
* through the drive's DC gain.
let gain = (swing_high - swing_low)/0.6
let thr_lsb_mv = $thr_lsb*gain
let trim_lsb_mv = $trim_lsb*gain
let offset_mv = $offset*gain
let hysteresis_mv = $hysteresis*gain
let sensitivity_mv = $sensitivity*gain
echo "figure: drive_gain = $&gain"
echo "figure: thr_lsb_mv = $&thr_lsb_mv"
echo "figure: trim_lsb_mv = $&trim_lsb_mv"
echo "figure: offset_mv = $&offset_mv"
echo "figure: hysteresis_mv = $&hysteresis_mv"
echo "figure: sensitivity_mv = $&sensitivity_mv"
let input_cm_v = input_cm
let lane_cm_v = lane_cm
let tail_drain_v = drain_mid
let tail_p_mid_ua = tailp_mid*1e6
let tail_p_low_ua = tailp_low*1e6
let tail_n_mid_ua = tailn_mid*1e6
let tail_n_low_ua = tailn_low*1e6
let drain_p_low_v = drainp_low
let drain_n_low_v = drainn_low
echo "figure: input_cm_v = $&input_cm_v"
echo "figure: lane_cm_v = $&lane_cm_v"
echo "figure: tail_drain_v = $&tail_drain_v"
echo "figure: tail_p_mid_ua = $&tail_p_mid_ua"
echo "figure: tail_p_low_ua = $&tail_p_low_ua"
echo "figure: tail_n_mid_ua = $&tail_n_mid_ua"
echo "figure: tail_n_low_ua = $&tail_n_low_ua"
echo "figure: drain_p_low_v = $&drain_p_low_v"
echo "figure: drain_n_low_v = $&drain_n_low_v"
.endc
.end
