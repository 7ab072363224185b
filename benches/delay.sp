Alignment delay line over its codes, tap cells and monitor phase delay
* ==============================================================================
* delay.sp  delay line range, step, spread, tap spacing and monitor delay
* ==============================================================================
.include $ROOT/spice/levels/delay_line.sp
.include $ROOT/spice/levels/monitor_delay.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc   vcc  0 {vcc}
vdd   vdd  0 {vdd}
iref  vcc  iref 100u
rref  vcc  iref 1meg
xbias iref vbn_front vbn vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* The code is one level on vcode, decoded into the seven CMOS inputs, so a DC
* sweep of vcode steps the DAC through every code with each point starting
* from the one before.
vcode code 0 0
bc6 c6 0 v = {vdd}*(floor(floor(v(code)+0.5)/64) - 2*floor(floor(v(code)+0.5)/128))
bc5 c5 0 v = {vdd}*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))
bc4 c4 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bc3 c3 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bc2 c2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bc1 c1 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bc0 c0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
* Each tap drives an emitter follower and a degenerated lower pair, as in the
* FIR's tap VGA. The lower pair's collectors go to resistors in place of the
* Gilbert quad, which drop enough that the pair's Vce stays under 1.6 V.
.subckt tap_load inp inn vbn vcas vcc gnd
xqfp vcc inp  efp gnd npn13G2 Nx=1
xqfn vcc inn  efn gnd npn13G2 Nx=1
xqcp efp vcas cfp gnd npn13G2 Nx=1
xqcn efn vcas cfn gnd npn13G2 Nx=1
xmfp cfp vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
xmfn cfn vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
xqlp colp efp ep gnd npn13G2 Nx=2
xqln coln efn en gnd npn13G2 Nx=2
xrep ep   tail gnd rppd w=1u l=2u
xren en   tail gnd rppd w=1u l=2u
xmtl tail vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=10
xrcp vcc  colp gnd rppd w=1u l=3.6u
xrcn vcc  coln gnd rppd w=1u l=3.6u
.ends tap_load

* The monitor output drives the comparator's clock follower.
.subckt clock_load inp inn vbn vcas vcc gnd
xqfp vcc inp  efp gnd npn13G2 Nx=1
xqfn vcc inn  efn gnd npn13G2 Nx=1
xqcp efp vcas cfp gnd npn13G2 Nx=1
xqcn efn vcas cfn gnd npn13G2 Nx=1
xmfp cfp vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
xmfn cfn vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
cwfp efp gnd 20f ; wire estimate, clock line to the comparator
cwfn efn gnd 20f ; wire estimate, clock line to the comparator
.ends clock_load

* ------------------------------------------------------------------------------
* Three passes
* ------------------------------------------------------------------------------
* Phase 1 sweeps the DAC at DC and runs a clock pattern at sampled codes,
* phase 2 puts PRBS data through the line at the codes that decide the edge
* spread, and phase 3 runs the monitor chain on its own. The control section
* moves from one to the next with alterparam and a reset, so no pass pays for
* another's devices.
.param phase=1

.if (phase == 1)

* ------------------------------------------------------------------------------
* Aggressor clock pattern
* ------------------------------------------------------------------------------
* 1010 data at 10 Gb/s, L1 levels, 30 ps edges and 50 Ohm per side. Edges are
* centred at 15, 115, 215 and 315 ps. The third and fourth follow a full clock
* period, so they carry no trace of the static start.
vagcm agcm 0 {vcc-0.15}
vagp  agsp agcm pulse(0.15 -0.15 0 30p 30p 70p 200p)
vagn  agsn agcm pulse(-0.15 0.15 0 30p 30p 70p 200p)
rags  agsp aggp 50
ragn  agsn aggn 50

.endif

.if (phase == 2)

* ------------------------------------------------------------------------------
* Aggressor data
* ------------------------------------------------------------------------------
* One period of PRBS4 (x^4 + x^3 + 1) at 10 Gb/s, L1 levels, 30 ps edges and
* 50 Ohm per side, rotated to start on the run of four ones and closed by the
* first bit of the next period. The static start stands in for that run. Its
* eight edges include isolated bits after runs of three, and a cell whose
* settling tail matters after 300 ps has already lost the bit.
vagcm agcm 0 {vcc-0.15}
vagp  agsp agcm pwl(0p 0.15 100p 0.15 130p -0.15 400p -0.15 430p 0.15 500p 0.15
+ 530p -0.15 700p -0.15 730p 0.15 900p 0.15 930p -0.15 1000p -0.15 1030p 0.15
+ 1100p 0.15 1130p -0.15 1200p -0.15 1230p 0.15)
vagn  agsn agcm pwl(0p -0.15 100p -0.15 130p 0.15 400p 0.15 430p -0.15 500p -0.15
+ 530p 0.15 700p 0.15 730p -0.15 900p -0.15 930p 0.15 1000p 0.15 1030p -0.15
+ 1100p -0.15 1130p 0.15 1200p 0.15 1230p -0.15)
rags  agsp aggp 50
ragn  agsn aggn 50

.endif

.if (phase < 3)

* delay line under test
xline aggp aggn t0p t0n t1p t1n t2p t2n c6 c5 c4 c3 c2 c1 c0 vbn vcas vcc vdd 0 delay_line

xload0 t0p t0n vbn vcas vcc 0 tap_load
xload1 t1p t1n vbn vcas vcc 0 tap_load
xload2 t2p t2n vbn vcas vcc 0 tap_load

.endif

* ------------------------------------------------------------------------------
* Thermal start
* ------------------------------------------------------------------------------
* On data the switching pairs start at a common junction temperature above
* ambient, about their average under data: 3 K at 0.8 to 1 mA, 2 K at 0.4 mA
* and 1 K at 0.2 mA. A static start would leave the conducting device of every
* pair hotter than its partner (7 K at 0.8 mA), an offset that decays over
* 5 ns and shows up as duty-cycle distortion. The clock pass starts from the
* static operating point instead, because an operating point with held nodes
* costs about 1.7 times a free one. The offset moves its falling and rising
* edges in opposite directions, and their mean came within 0.7 ps of a
* common-temperature start at codes 0, 64 and 127 at slow.
.if (phase == 2)

.ic v(xline.xbuf.xq1.t)=3 v(xline.xbuf.xq2.t)=3 v(xline.xcell28.xq1.t)=3 v(xline.xcell28.xq2.t)=3
.ic v(xline.xcell1.xq1.t)=2 v(xline.xcell1.xq2.t)=2 v(xline.xcell2.xq1.t)=2 v(xline.xcell2.xq2.t)=2
.ic v(xline.xcell3.xq1.t)=2 v(xline.xcell3.xq2.t)=2 v(xline.xcell4.xq1.t)=2 v(xline.xcell4.xq2.t)=2
.ic v(xline.xcell5.xq1.t)=2 v(xline.xcell5.xq2.t)=2 v(xline.xcell6.xq1.t)=2 v(xline.xcell6.xq2.t)=2
.ic v(xline.xcell7.xq1.t)=2 v(xline.xcell7.xq2.t)=2 v(xline.xcell8.xq1.t)=2 v(xline.xcell8.xq2.t)=2
.ic v(xline.xcell9.xq1.t)=2 v(xline.xcell9.xq2.t)=2 v(xline.xcell10.xq1.t)=2 v(xline.xcell10.xq2.t)=2
.ic v(xline.xcell11.xq1.t)=2 v(xline.xcell11.xq2.t)=2 v(xline.xcell12.xq1.t)=2 v(xline.xcell12.xq2.t)=2
.ic v(xline.xcell13.xq1.t)=2 v(xline.xcell13.xq2.t)=2 v(xline.xcell14.xq1.t)=2 v(xline.xcell14.xq2.t)=2
.ic v(xline.xcell15.xq1.t)=2 v(xline.xcell15.xq2.t)=2 v(xline.xcell16.xq1.t)=2 v(xline.xcell16.xq2.t)=2
.ic v(xline.xcell17.xq1.t)=2 v(xline.xcell17.xq2.t)=2 v(xline.xcell18.xq1.t)=2 v(xline.xcell18.xq2.t)=2
.ic v(xline.xcell19.xq1.t)=2 v(xline.xcell19.xq2.t)=2 v(xline.xcell20.xq1.t)=2 v(xline.xcell20.xq2.t)=2
.ic v(xline.xcell21.xq1.t)=2 v(xline.xcell21.xq2.t)=2 v(xline.xcell22.xq1.t)=2 v(xline.xcell22.xq2.t)=2
.ic v(xline.xcell23.xq1.t)=2 v(xline.xcell23.xq2.t)=2 v(xline.xcell24.xq1.t)=2 v(xline.xcell24.xq2.t)=2
.ic v(xline.xcell25.xq1.t)=2 v(xline.xcell25.xq2.t)=2 v(xline.xcell26.xq1.t)=2 v(xline.xcell26.xq2.t)=2
.ic v(xline.xcell27.xq1.t)=2 v(xline.xcell27.xq2.t)=2
.ic v(xline.xtap1.xqo1.t)=2 v(xline.xtap1.xqo2.t)=2 v(xline.xtap2.xqo1.t)=2 v(xline.xtap2.xqo2.t)=2
.ic v(xline.xtap1.xqa1.t)=1 v(xline.xtap1.xqa2.t)=1 v(xline.xtap1.xqb1.t)=1 v(xline.xtap1.xqb2.t)=1
.ic v(xline.xtap2.xqa1.t)=1 v(xline.xtap2.xqa2.t)=1 v(xline.xtap2.xqb1.t)=1 v(xline.xtap2.xqb2.t)=1

.endif

.if (phase == 3)

* ------------------------------------------------------------------------------
* Monitor clock
* ------------------------------------------------------------------------------
vckcm ckcm 0 {vcc-0.15}
vckp  cksp ckcm pulse(-0.15 0.15 100p 30p 30p 70p 200p)
vckn  cksn ckcm pulse(0.15 -0.15 100p 30p 30p 70p 200p)
rcks  cksp ckp 50
rckn  cksn ckn 50

* monitor chain under test
xmon  ckp ckn mop mon c6 c5 c4 c3 c2 c1 c0 vbn vcas vcc vdd 0 monitor_delay
xloadm mop mon vbn vcas vcc 0 clock_load
.ic v(xmon.xcell1.xq1.t)=3   v(xmon.xcell1.xq2.t)=3   v(xmon.xcell2.xq1.t)=3   v(xmon.xcell2.xq2.t)=3
.ic v(xmon.xcell3.xq1.t)=3   v(xmon.xcell3.xq2.t)=3   v(xmon.xcell4.xq1.t)=3   v(xmon.xcell4.xq2.t)=3
.ic v(xmon.xcell5.xq1.t)=3   v(xmon.xcell5.xq2.t)=3   v(xmon.xcell6.xq1.t)=3   v(xmon.xcell6.xq2.t)=3
.ic v(xmon.xcell7.xq1.t)=3   v(xmon.xcell7.xq2.t)=3   v(xmon.xcell8.xq1.t)=3   v(xmon.xcell8.xq2.t)=3
.ic v(xmon.xcell9.xq1.t)=3   v(xmon.xcell9.xq2.t)=3   v(xmon.xcell10.xq1.t)=3  v(xmon.xcell10.xq2.t)=3
.ic v(xmon.xcell11.xq1.t)=3  v(xmon.xcell11.xq2.t)=3

.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* solver
* A gmin step gives up after 20 iterations in place of 50 and retries with a
* smaller step, which cuts each code's operating point from about 1020 to 770
* iterations for the same result. A reset drops these options, so each pass
* sets them again.
option noopiter
option itl2=20
option numdgt=12

* ------------------------------------------------------------------------------
* DAC transfer
* ------------------------------------------------------------------------------
* The line's DC state does not depend on the code, and vtune draws no DC
* current, so one sweep gives the tuning voltage of every code.
dc vcode 0 127 1
let tune = v(xline.vtune)
wrdata dac.dat tune
destroy all

* ------------------------------------------------------------------------------
* Clock runs at every eighth code and the top one
* ------------------------------------------------------------------------------
* The delay at a code is the mean of the third (falling) and fourth (rising)
* tap-0 crossings less their source edge centres, and each tap spacing is the
* mean of the same two edges from one tap to the next. A code is good while
* four edges reach every tap and its two edge delays agree within 40 ps.
* Each tap's 20 to 80 % edge is timed on the same two edges against its static
* level before the first edge arrives. Results are kept in the const plot,
* which outlives the destroy after every run.
*
* The delay grows by at most 3 ps a code, so each run stops 110 ps after the
* last tap-2 edge of the sample before, at least 80 ps after the edges it
* times. Every time point before that is the one the full 1 ns run takes.
* A code that overran its shorter window would read as not good, never as good.
save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n)
setplot const
let clockstop = 1n
let clockgood = vector(128)*0
let delays = vector(128)*0
let spacings01 = vector(128)*0
let spacings12 = vector(128)*0

foreach code 0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127
  alter vcode dc = $code
  tran 3p $&clockstop

  * crossings at each tap
  let tap0 = v(t0p) - v(t0n)
  let tap1 = v(t1p) - v(t1n)
  let tap2 = v(t2p) - v(t2n)
  let points = length(tap0)
  let above0 = tap0 gt 0
  let above1 = tap1 gt 0
  let above2 = tap2 gt 0
  let count0 = floor(mean(abs(above0[1,points-1] - above0[0,points-2]))*(points-1) + 0.5)
  let count1 = floor(mean(abs(above1[1,points-1] - above1[0,points-2]))*(points-1) + 0.5)
  let count2 = floor(mean(abs(above2[1,points-1] - above2[0,points-2]))*(points-1) + 0.5)
  let good = (count0 ge 4) * (count1 ge 4) * (count2 ge 4)
  let meandelay = 0
  let spacing01 = 0
  let spacing12 = 0
  let slowest = 0

  * delay and spacings
  if good > 0
    meas tran cross03 when tap0=0 cross=3
    meas tran cross04 when tap0=0 cross=4
    meas tran cross13 when tap1=0 cross=3
    meas tran cross14 when tap1=0 cross=4
    meas tran cross23 when tap2=0 cross=3
    meas tran cross24 when tap2=0 cross=4
    let falldelay = cross03 - 215p
    let risedelay = cross04 - 315p
    let meandelay = (falldelay + risedelay)/2
    let spacing01 = (cross13 - cross03 + cross14 - cross04)/2
    let spacing12 = (cross23 - cross13 + cross24 - cross14)/2
    let good = abs(falldelay - risedelay) lt 40p
  end

  * tap edges, only where each tap is past its upper threshold before the third
  * crossing, past the lower one between the third and fourth, and past the
  * upper one again before the run ends
  if good > 0
    meas tran level0 find tap0 at=10p
    meas tran level1 find tap1 at=10p
    meas tran level2 find tap2 at=10p
    let from0 = cross03 - 60p
    let from1 = cross13 - 60p
    let from2 = cross23 - 60p
    let before0 = (time gt from0) * (time lt cross03)
    let before1 = (time gt from1) * (time lt cross13)
    let before2 = (time gt from2) * (time lt cross23)
    let between0 = (time gt cross03) * (time lt cross04)
    let between1 = (time gt cross13) * (time lt cross14)
    let between2 = (time gt cross23) * (time lt cross24)
    let after0 = time gt cross04
    let after1 = time gt cross14
    let after2 = time gt cross24
    let swing0 = (vecmax(tap0*before0 - (1 - before0)) gt 0.6*level0) * (vecmin(tap0*between0 + (1 - between0)) lt -0.6*level0) * (vecmax(tap0*after0 - (1 - after0)) gt 0.6*level0)
    let swing1 = (vecmax(tap1*before1 - (1 - before1)) gt 0.6*level1) * (vecmin(tap1*between1 + (1 - between1)) lt -0.6*level1) * (vecmax(tap1*after1 - (1 - after1)) gt 0.6*level1)
    let swing2 = (vecmax(tap2*before2 - (1 - before2)) gt 0.6*level2) * (vecmin(tap2*between2 + (1 - between2)) lt -0.6*level2) * (vecmax(tap2*after2 - (1 - after2)) gt 0.6*level2)
    let good = swing0 * swing1 * swing2
  end
  if good > 0
    let upper0 = 0.6*level0
    let lower0 = -0.6*level0
    let upper1 = 0.6*level1
    let lower1 = -0.6*level1
    let upper2 = 0.6*level2
    let lower2 = -0.6*level2
    * Start 60 ps before the third crossing, because the first pulse can shrink
    * inside both thresholds on a long line, and then the second threshold
    * crossing from the start is the fourth edge's, or lies outside the run.
    meas tran fall0 trig tap0 val=$&upper0 fall=1 td=$&from0 targ tap0 val=$&lower0 fall=1 td=$&from0
    meas tran rise0 trig tap0 val=$&lower0 rise=1 td=$&from0 targ tap0 val=$&upper0 rise=1 td=$&from0
    meas tran fall1 trig tap1 val=$&upper1 fall=1 td=$&from1 targ tap1 val=$&lower1 fall=1 td=$&from1
    meas tran rise1 trig tap1 val=$&lower1 rise=1 td=$&from1 targ tap1 val=$&upper1 rise=1 td=$&from1
    meas tran fall2 trig tap2 val=$&upper2 fall=1 td=$&from2 targ tap2 val=$&lower2 fall=1 td=$&from2
    meas tran rise2 trig tap2 val=$&lower2 rise=1 td=$&from2 targ tap2 val=$&upper2 rise=1 td=$&from2
    let slowest = fall0
    if rise0 > slowest
      let slowest = rise0
    end
    if fall1 > slowest
      let slowest = fall1
    end
    if rise1 > slowest
      let slowest = rise1
    end
    if fall2 > slowest
      let slowest = fall2
    end
    if rise2 > slowest
      let slowest = rise2
    end
  end

  let const.clockgood[$code] = good
  let const.clockstop = 1n
  if good > 0
    let const.clockstop = cross24 + 110p
    if const.clockstop > 1n
      let const.clockstop = 1n
    end
  end
  let const.delays[$code] = meandelay
  let const.spacings01[$code] = spacing01
  let const.spacings12[$code] = spacing12
  echo "clock code $code good $&good delay_ps $&meandelay tap01 $&spacing01 tap12 $&spacing12 edge $&slowest"
  destroy all
end

* last sample of the good run from code 0
setplot const
compose samples values 0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127
let clocktop = -1
let index = 0
while index < length(samples)
  let sample = samples[index]
  if clockgood[sample] > 0
    let clocktop = sample
  else
    break
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Edge spread on PRBS data
* ------------------------------------------------------------------------------
* The spread grows with the code, as the cells slow down, so it is worst at
* the last usable code. Codes 0, 32, 64 and 96 and the clock runs' last good
* code are run in rising order until one fails, and the boundary between the
* last code that passed and the first that failed is then found by bisection.
* A code passes when all 8 data edges reach tap 0, none lies more than 40 ps
* from their mean delay, and the largest less the smallest delay stays within
* 6 ps. The usable codes run from code 0 to the last code that passed. Each
* run stops 80 ps after the last source edge plus the clock delay and both tap
* spacings of the next sampled code, twice the lateness that fails a code at
* tap 0, and holds every earlier time point of a full 2 ns run. The three
* taps are written out for the spread at each tap.
alterparam phase=2
reset
option noopiter
option itl2=20
option numdgt=12
save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n)
setplot const
compose source values 0.115n 0.415n 0.515n 0.715n 0.915n 1.015n 1.115n 1.215n
compose fixed values 0 32 64 96
let lowpass = -1
let highfail = clocktop + 1
let worstspread = 0
let tried = 0
let next = 0
while highfail - lowpass > 1
  setplot const
  if next < 4
    let candidate = fixed[next]
    let next = next + 1
    if candidate >= highfail
      let next = 4
      continue
    end
  else
    let untried = (tried eq 0) * (highfail eq clocktop + 1)
    if untried > 0
      let candidate = clocktop
      let tried = 1
    else
      let candidate = floor((lowpass + highfail)/2)
    end
  end
  alter vcode dc = $&candidate
  let nextsample = 8*ceil(candidate/8)
  if nextsample > 127
    let nextsample = 127
  end
  let datastop = 1.215n + delays[nextsample] + spacings01[nextsample] + spacings12[nextsample] + 80p
  if datastop > 2n
    let datastop = 2n
  end
  tran 3p $&datastop

  let tap0 = v(t0p) - v(t0n)
  let tap1 = v(t1p) - v(t1n)
  let tap2 = v(t2p) - v(t2n)
  let points = length(tap0)
  let above = tap0 gt 0
  let window = time gt 0.1n
  let crossings = floor(mean(abs(above[1,points-1] - above[0,points-2]) * window[1,points-1])*(points-1) + 0.5)
  let edgedelays = vector(8)*0
  let edges = crossings
  if edges > 8
    let edges = 8
  end
  let k = 0
  while k < edges
    meas tran cross0 when tap0=0 td=0.1n cross=$&k+1
    let edgedelays[k] = cross0 - source[k]
    let k = k + 1
  end
  let meandelay = mean(edgedelays)
  let spread = vecmax(edgedelays) - vecmin(edgedelays)
  let late = vecmax(abs(edgedelays - meandelay))
  let pass = (crossings eq 8) * (late lt 40p) * (spread le 6p)
  set trial = "$&candidate"
  echo "data code $trial pass $&pass delay_ps $&meandelay spread_ps $&spread crossings $&crossings"
  wrdata data{$trial}.dat tap0 tap1 tap2
  if pass > 0
    let const.lowpass = candidate
    if spread > worstspread
      let const.worstspread = spread
    end
  else
    let const.highfail = candidate
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Monitor phase delay
* ------------------------------------------------------------------------------
* The first pulses after the static start can shrink away in the slow cells,
* so the delay is taken from steady-state rising edges after 0.9 ns. Each
* edge's phase against the 200 ps clock is unwrapped to the delay nearest the
* previous code's, starting from the first edge at code 0. The codes are
* spaced so that the delay moves by well under half a clock period from one
* to the next at every corner.
alterparam phase=3
reset
option noopiter
option itl2=20
save v(mop) v(mon)
set monfirst = 0
set monlast = 0
set monprevious = 0
foreach code 0 64 96 112 127
  alter vcode dc = $code
  tran 3p 1.6n
  let clock = v(mop) - v(mon)
  if $code eq 0
    meas tran firstm when clock=0 cross=1
    let estimate = firstm - 115p
    set monprevious = "$&estimate"
  end
  let k = 0
  let monsum = 0
  while k < 3
    meas tran crossm when clock=0 rise=$&k+1 td=0.9n
    let phase = crossm - 115p - 200p*floor((crossm - 115p)/200p)
    let turns = floor(($monprevious - phase)/200p + 0.5)
    let monsum = monsum + phase + 200p*turns
    let k = k + 1
  end
  let mondelay = monsum/3
  if $code eq 0
    set monfirst = "$&mondelay"
  end
  set monprevious = "$&mondelay"
  set monlast = "$&mondelay"
  echo "monitor code $code delay_ps $&mondelay"
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The clock figures and the spread at each tap are worked out by delay.py from
* the lines and files above. A figure that needs a usable code is left out
* when there is none, so its row fails rather than passes on an empty sweep.
setplot const
let monrange = ($monlast - $monfirst)*1e12
echo "figure: monitor_range_ps = $&monrange"
let count = lowpass + 1
echo "figure: usable_codes = $&count"
if lowpass >= 1
  let spreadps = worstspread*1e12
  echo "figure: spread_ps = $&spreadps"
end
.endc
.end
