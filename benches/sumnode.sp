sumnode testbench: bandwidth, victim gain and weight controls
* ==============================================================================
* sumnode.sp  summation node behind the CTLE and its replica
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc     vcc   0  {vcc}
vccsum  vccs  0  {vcc}
vdd     vdd   0  {vdd}
iref    vcc   iref  100u
rref    vcc   iref  1meg
xbias iref vbn_front vbn_canc vbn vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias
* ------------------------------------------------------------------------------
* Victim source, CTLE on code 0
* ------------------------------------------------------------------------------
vterm  term  0     {vcc-0.25}
vsp    sp    term  dc 0 ac  1
vsn    sn    term  dc 0 ac -1
rsp    sp    inp   50
rsn    sn    inn   50
rtp    inp   term  50
rtn    inn   term  50
vpeak1 peak1 0 0
vpeak0 peak0 0 0
xctle  inp inn vip vin peak1 peak0 vbn vcas vcc vdd 0 ctle
cwvp   vip   0  20f
cwvn   vin   0  20f

* ------------------------------------------------------------------------------
* Canceller source, scale-4 replica on code 0
* ------------------------------------------------------------------------------
vrterm rterm 0      {vcc-0.25}
vrp    rsp   rterm  dc 0 ac  1
vrn    rsn   rterm  dc 0 ac -1
rrsp   rsp   rinp   50
rrsn   rsn   rinn   50
rrtp   rinp  rterm  50
rrtn   rinn  rterm  50
xrep   rinp rinn cip cin peak1 peak0 vbn vcas vcc vdd 0 ctle scale=4
cwcp   cip   0  20f
cwcn   cin   0  20f

* ------------------------------------------------------------------------------
* Weight controls, DC through 1 kOhm per side
* ------------------------------------------------------------------------------
vvwp  vwp  0  {vcc-0.3}
vvwn  vwn  0  {vcc-0.3}
rvwp  vwp  vctlp  1k
rvwn  vwn  vctln  1k
vcwp  cwp  0  {vcc-0.3}
vcwn  cwn  0  {vcc-0.3}
rcwp  cwp  cctlp  1k
rcwn  cwn  cctln  1k

* ------------------------------------------------------------------------------
* Summation node and slicer inputs
* ------------------------------------------------------------------------------
xsum  vip vin cip cin vctlp vctln cctlp cctln outp outn vbn vcas vccs 0 sumnode

* Five slicer input pairs per output and 50 fF of wire per side
.subckt slicer_input inp inn vbn vcc gnd
xqa  ca  inp  e  gnd npn13G2 Nx=1
xqb  cb  inn  e  gnd npn13G2 Nx=1
xrla vcc ca   gnd rppd w=1u l=2u
xrlb vcc cb   gnd rppd w=1u l=2u
xmt  e   vbn  gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
.ends slicer_input

xsl1 outp outn vbn vcc 0 slicer_input
xsl2 outp outn vbn vcc 0 slicer_input
xsl3 outp outn vbn vcc 0 slicer_input
xsl4 outp outn vbn vcc 0 slicer_input
xsl5 outp outn vbn vcc 0 slicer_input
cwop  outp 0  50f
cwon  outn 0  50f

.csparam supply_cc = {vcc}

.control
set num_threads=1

* results kept across analyses
setplot const
let unity_ctl = 0
let zero_ctl = 0
let previous_gain = 0
let previous_ctl = -1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let supply_ma = -1000*i(vccsum)
let out_cm = v(outp)
let load_drop = supply_cc - v(xsum.sump)
echo "figure: supply_ma = $&supply_ma"
echo "figure: out_cm = $&out_cm"
echo "figure: load_drop = $&load_drop"

* ------------------------------------------------------------------------------
* Full-weight gain and bandwidth of each path
* ------------------------------------------------------------------------------
let high = supply_cc - 0.3 + 0.075
let low = supply_cc - 0.3 - 0.075
alter vvwp dc = $&high
alter vvwn dc = $&low
ac dec 40 1e7 3e10
let gain = db((v(outp)-v(outn))/(v(vip)-v(vin)))
meas ac victim_full find gain at=1e8
let target = victim_full - 3
meas ac victim_bw when gain=target fall=1
let bw_ghz = victim_bw/1e9
echo "figure: victim_gain_full_db = $&victim_full"
echo "figure: victim_bw_full_ghz = $&bw_ghz"

let high = supply_cc - 0.3 + 0.075
let low = supply_cc - 0.3 - 0.075
let mid = supply_cc - 0.3
alter vvwp dc = $&mid
alter vvwn dc = $&mid
alter vcwp dc = $&high
alter vcwn dc = $&low
ac dec 40 1e7 3e10
let gain = db((v(outp)-v(outn))/(v(cip)-v(cin)))
meas ac canceller_full find gain at=1e8
let target = canceller_full - 3
meas ac canceller_bw when gain=target fall=1
let bw_ghz = canceller_bw/1e9
echo "figure: canceller_gain_full_db = $&canceller_full"
echo "figure: canceller_bw_full_ghz = $&bw_ghz"
let mid = supply_cc - 0.3
alter vcwp dc = $&mid
alter vcwn dc = $&mid

* ------------------------------------------------------------------------------
* Control for unity and for zero victim gain
* ------------------------------------------------------------------------------
* The signed gain at 100 MHz is stepped against ctlp - ctln and interpolated
* where it crosses 1 and 0.
foreach control -0.02 -0.01 0 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1 0.11 0.12 0.13 0.14 0.15
  let high = supply_cc - 0.3 + $control/2
  let low = supply_cc - 0.3 - $control/2
  alter vvwp dc = $&high
  alter vvwn dc = $&low
  ac lin 1 1e8 1e8
  let now = real((v(outp)-v(outn))/(v(vip)-v(vin)))
  if previous_ctl > -0.025
    if previous_gain < 0
      if now ge 0
        let const.zero_ctl = previous_ctl + 0.01*(0 - previous_gain)/(now - previous_gain)
      end
    end
    if previous_gain < 1
      if now ge 1
        if unity_ctl = 0
          let const.unity_ctl = previous_ctl + 0.01*(1 - previous_gain)/(now - previous_gain)
        end
      end
    end
  end
  let const.previous_gain = now
  let const.previous_ctl = $control
end
echo "figure: zero_ctl_v = $&zero_ctl"
echo "figure: unity_ctl_v = $&unity_ctl"

* ------------------------------------------------------------------------------
* At unity control: pad-to-slicer gain and bandwidth
* ------------------------------------------------------------------------------
let high = supply_cc - 0.3 + unity_ctl/2
let low = supply_cc - 0.3 - unity_ctl/2
alter vvwp dc = $&high
alter vvwn dc = $&low
ac dec 40 1e7 3e10
let gain = db((v(outp)-v(outn))/(v(vip)-v(vin)))
let through = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac victim_unity find gain at=1e8
meas ac through_unity find through at=1e8
let target = victim_unity - 3
meas ac unity_bw when gain=target fall=1
let bw_ghz = unity_bw/1e9
echo "figure: victim_gain_unity_db = $&victim_unity"
echo "figure: ctle_to_out_db = $&through_unity"
echo "figure: bw_ghz = $&bw_ghz"
.endc
.end
