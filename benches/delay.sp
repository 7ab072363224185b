Alignment delay line over all 128 codes and monitor phase delay
* ==============================================================================
* delay.sp  delay line range, step and edge spread on PRBS data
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
* CMOS levels, set bit by bit from the sweep below
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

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
* Two passes
* ------------------------------------------------------------------------------
* The delay line is swept first with phase 1. The control section then sets
* phase 2 and resets, so the monitor chain is simulated without the line and
* neither pays for the other's devices.
.param phase=1

.if (phase == 1)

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

* delay line under test
xline aggp aggn t0p t0n t1p t1n t2p t2n c6 c5 c4 c3 c2 c1 c0 vbn vcas vcc vdd 0 delay_line

xload0 t0p t0n vbn vcas vcc 0 tap_load
xload1 t1p t1n vbn vcas vcc 0 tap_load
xload2 t2p t2n vbn vcas vcc 0 tap_load

* ------------------------------------------------------------------------------
* Thermal start
* ------------------------------------------------------------------------------
* The switching pairs start at a common junction temperature 3 K above ambient,
* about their average under data. A static start would leave the conducting
* device of every pair about 7 K hotter than its partner, an offset of some
* 14 mV that decays over 5 ns and shows up as duty-cycle distortion.

.ic v(xline.xbuf.xq1.t)=3    v(xline.xbuf.xq2.t)=3
.ic v(xline.xcell1.xq1.t)=3  v(xline.xcell1.xq2.t)=3  v(xline.xcell2.xq1.t)=3  v(xline.xcell2.xq2.t)=3
.ic v(xline.xcell3.xq1.t)=3  v(xline.xcell3.xq2.t)=3  v(xline.xcell4.xq1.t)=3  v(xline.xcell4.xq2.t)=3
.ic v(xline.xcell5.xq1.t)=3  v(xline.xcell5.xq2.t)=3  v(xline.xcell6.xq1.t)=3  v(xline.xcell6.xq2.t)=3
.ic v(xline.xcell7.xq1.t)=3  v(xline.xcell7.xq2.t)=3  v(xline.xcell8.xq1.t)=3  v(xline.xcell8.xq2.t)=3
.ic v(xline.xcell9.xq1.t)=3  v(xline.xcell9.xq2.t)=3  v(xline.xcell10.xq1.t)=3 v(xline.xcell10.xq2.t)=3
.ic v(xline.xcell11.xq1.t)=3 v(xline.xcell11.xq2.t)=3 v(xline.xcell12.xq1.t)=3 v(xline.xcell12.xq2.t)=3
.ic v(xline.xcell13.xq1.t)=3 v(xline.xcell13.xq2.t)=3 v(xline.xcell14.xq1.t)=3 v(xline.xcell14.xq2.t)=3
.ic v(xline.xcell15.xq1.t)=3 v(xline.xcell15.xq2.t)=3 v(xline.xcell16.xq1.t)=3 v(xline.xcell16.xq2.t)=3
.ic v(xline.xfix1.xq1.t)=3   v(xline.xfix1.xq2.t)=3   v(xline.xfix2.xq1.t)=3   v(xline.xfix2.xq2.t)=3
.ic v(xline.xfix3.xq1.t)=3   v(xline.xfix3.xq2.t)=3   v(xline.xfix4.xq1.t)=3   v(xline.xfix4.xq2.t)=3

.else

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

.endif

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* Every code gets its own transient. The line delay at a code is the mean over
* the 8 data edges of the tap-0 crossing time minus the source edge centre,
* and its spread is the largest minus the smallest of those delays. A code is
* usable while every edge arrives (8 crossings, none more than 40 ps from the
* mean) and the spread stays within 6 ps. Usable codes run from code 0 up to
* the first code that fails.
.control
set num_threads=1
option noopiter
option noinit
save v(vdd) v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n)

set usable = 1
set nusable = -1
set first = 0
set last = 0
set previous = 0
set worststep = 0
set worstspread = 0
set tap01 = 1
set tap12 = 1
set tapedge = 0
set tapedges = none
op
let supplyvalue = v(vdd)
set supply = "$&supplyvalue"
destroy all

foreach high 0 1 2 3 4 5 6 7
foreach low 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let codevalue = 16*$high + $low
  set code = "$&codevalue"
  let bitvalue = codevalue
  let weight = 64
  let index = 6
  while index >= 0
    let bit = floor(bitvalue/weight)
    let bitvalue = bitvalue - bit*weight
    let level = bit*$supply
    alter vc$&index dc = $&level
    let weight = weight/2
    let index = index - 1
  end
  tran 3p 1.6n

  * line output crossings
  let tap0 = v(t0p) - v(t0n)
  let tap1 = v(t1p) - v(t1n)
  let tap2 = v(t2p) - v(t2n)
  let points = length(tap0)
  let above = tap0 gt 0
  let window = time gt 0.1n
  let changes = abs(above[1,points-1] - above[0,points-2]) * window[1,points-1]
  let crossings = floor(mean(changes)*(points-1) + 0.5)

  compose source values 0.115n 0.415n 0.515n 0.715n 0.915n 1.015n 1.115n 1.215n
  let delays = vector(8)
  let delays1 = vector(8)
  let delays2 = vector(8)
  let edges = crossings
  if edges > 8
    let edges = 8
  end
  let k = 0
  while k < edges
    meas tran cross0 when tap0=0 td=0.1n cross=$&k+1
    let delays[k] = cross0 - source[k]
    let k = k + 1
  end
  let meandelay = mean(delays)
  let spread = vecmax(delays) - vecmin(delays)
  let late = vecmax(abs(delays - meandelay))
  let good = (crossings eq 8) * (late lt 40p) * (spread le 6p)

  * tap spacing, only where all edges arrived
  if good > 0
    let k = 0
    while k < 8
      meas tran cross1 when tap1=0 td=0.1n cross=$&k+1
      meas tran cross2 when tap2=0 td=0.1n cross=$&k+1
      let delays1[k] = cross1 - source[k]
      let delays2[k] = cross2 - source[k]
      let k = k + 1
    end
    let spacing01 = mean(delays1) - meandelay
    let spacing12 = mean(delays2) - mean(delays1)
  end

  * tap edges at mid code, 20 to 80 % of the first falling edge
  if codevalue eq 64
    meas tran level0 find tap0 at=50p
    meas tran level1 find tap1 at=50p
    meas tran level2 find tap2 at=50p
    let upper0 = 0.6*level0
    let lower0 = -0.6*level0
    let upper1 = 0.6*level1
    let lower1 = -0.6*level1
    let upper2 = 0.6*level2
    let lower2 = -0.6*level2
    meas tran edge0 trig tap0 val=$&upper0 fall=1 targ tap0 val=$&lower0 fall=1
    meas tran edge1 trig tap1 val=$&upper1 fall=1 targ tap1 val=$&lower1 fall=1
    meas tran edge2 trig tap2 val=$&upper2 fall=1 targ tap2 val=$&lower2 fall=1
    set tapedges = "$&edge0 $&edge1 $&edge2"
    let slowest = edge0
    if edge1 gt slowest
      let slowest = edge1
    end
    if edge2 gt slowest
      let slowest = edge2
    end
    set tapedge = "$&slowest"
  end

  * usable run from code 0
  if $usable > 0
    if good > 0
      set nusable = "$&codevalue"
      if codevalue eq 0
        set first = "$&meandelay"
      else
        let change = abs(meandelay - $previous)
        if change gt $worststep
          set worststep = "$&change"
        end
      end
      set previous = "$&meandelay"
      set last = "$&meandelay"
      if spread gt $worstspread
        set worstspread = "$&spread"
      end
      if spacing01 lt $tap01
        set tap01 = "$&spacing01"
      end
      if spacing12 lt $tap12
        set tap12 = "$&spacing12"
      end
    else
      set usable = 0
    end
  end
  echo "code $code delay_ps $&meandelay spread_ps $&spread crossings $&crossings"
  destroy all
end
end

* monitor pass
* The first pulses after the static start can shrink away in the slow cells,
* so the delay is taken from steady-state rising edges after 0.9 ns. Each
* edge's phase against the 200 ps clock is unwrapped to the delay nearest the
* previous code's, starting from the first edge at code 0.
alterparam phase=2
reset
save v(mop) v(mon)
set monfirst = 0
set monlast = 0
set monprevious = 0
foreach code 0 16 32 48 64 80 96 112 127
  let bitvalue = $code
  let weight = 64
  let index = 6
  while index >= 0
    let bit = floor(bitvalue/weight)
    let bitvalue = bitvalue - bit*weight
    let level = bit*$supply
    alter vc$&index dc = $&level
    let weight = weight/2
    let index = index - 1
  end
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

let range = ($last - $first)*1e12
let step = $worststep*1e12
let spreadps = $worstspread*1e12
let count = $nusable + 1
let spacinga = $tap01*1e12
let spacingb = $tap12*1e12
let spacing = spacinga
if spacingb lt spacinga
  let spacing = spacingb
end
let monrange = ($monlast - $monfirst)*1e12
let line0 = $first*1e12
let edgeps = $tapedge*1e12
echo "tap edges at code 64, 20 to 80 %: $tapedges"
echo "figure: range_ps = $&range"
echo "figure: step_ps = $&step"
echo "figure: spread_ps = $&spreadps"
echo "figure: usable_codes = $&count"
echo "figure: tap_spacing_ps = $&spacing"
echo "figure: tap01_ps = $&spacinga"
echo "figure: tap12_ps = $&spacingb"
echo "figure: delay_code0_ps = $&line0"
echo "figure: tap_edge_ps = $&edgeps"
echo "figure: monitor_range_ps = $&monrange"
.endc
.end
