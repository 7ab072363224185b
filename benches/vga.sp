vga testbench: gain against weight, 1 dB compression and isolation
* ==============================================================================
* vga.sp  victim VGA on a copy of the summation load
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc   vcc   0  {vcc}
vdd   vdd   0  {vdd}
iref  vcc   iref  100u
rref  vcc   iref  1meg
xbias iref vbn_front vbn_canc vbn vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias
* ------------------------------------------------------------------------------
* Source: CTLE output, 77 Ohm per side at vcc - 0.25 V
* ------------------------------------------------------------------------------
vcm   cm    0   {vcc-0.25}
vsp   sp    cm  dc 0 ac  0.5  sin(0  0.0125 1g)
vsn   sn    cm  dc 0 ac -0.5  sin(0 -0.0125 1g)
rsp   sp    dp  77
rsn   sn    dn  77
cwdp  dp    0   20f
cwdn  dn    0   20f

* ------------------------------------------------------------------------------
* Input followers, copied from the summation node
* ------------------------------------------------------------------------------
.subckt follower in out vbn vcas vcc gnd
xqf   vcc  in   out  gnd npn13G2 Nx=1
xqc   out  vcas tail gnd npn13G2 Nx=1
xmt   tail vbn  gnd  gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=6
.ends follower

xfolp dp inp vbn vcas vcc 0 follower
xfoln dn inn vbn vcas vcc 0 follower

* ------------------------------------------------------------------------------
* Weight control, DC through 1 kOhm per side
* ------------------------------------------------------------------------------
vctlp wp  0  {vcc-0.3}
vctln wn  0  {vcc-0.3}
rctlp wp  ctlp  1k
rctln wn  ctln  1k

* ------------------------------------------------------------------------------
* VGA under test and the canceller VGA held at zero weight
* ------------------------------------------------------------------------------
vccvga vccv 0 {vcc}
xvga  inp inn ctlp ctln vgap vgan vbn vcas vccv 0 vga
vmeasp iop vgap 0
vmeasn ion vgan 0

vccm  ccm   0  {vcc-0.25}
xfolcp ccm cinp vbn vcas vcc 0 follower
xfolcn ccm cinn vbn vcas vcc 0 follower
rcctl wz  cctl  1k
vcctl wz  0  {vcc-0.3}
xcanc cinp cinn cctl cctl iop ion vbn vcas vcc 0 vga

* ------------------------------------------------------------------------------
* Summation load, output followers and slicer inputs (copy)
* ------------------------------------------------------------------------------
xrlp  vcc iop 0 rppd w=4u l=2.8u
xrln  vcc ion 0 rppd w=4u l=2.8u
cwsp  iop 0   15f
cwsn  ion 0   15f

xqop  vcc  iop  outp 0 npn13G2 Nx=2
xqcp  outp vcas top  0 npn13G2 Nx=2
xmop  top  vbn  0    0 sg13_lv_nmos w=4u l=0.5u ng=2 m=16
xqon  vcc  ion  outn 0 npn13G2 Nx=2
xqcn  outn vcas ton  0 npn13G2 Nx=2
xmon  ton  vbn  0    0 sg13_lv_nmos w=4u l=0.5u ng=2 m=16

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
let gain_full = 0
let small = 1
let p1db = 0
let previous_loss = 0
let previous_vppd = 0
let case = 0

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let supply_ma = 1000*(i(vmeasp) + i(vmeasn) - i(vccvga))
let load_cm = supply_cc - v(iop)
let slicer_cm = v(outp)
echo "figure: supply_ma = $&supply_ma"
echo "figure: load_cm_below_vcc = $&load_cm"
echo "figure: slicer_cm = $&slicer_cm"

* ------------------------------------------------------------------------------
* Gain against weight at 100 MHz
* ------------------------------------------------------------------------------
foreach weight 0.15 0.03 0 -0.15
  let const.case = case + 1
  let high = supply_cc - 0.3 + $weight/2
  let low = supply_cc - 0.3 - $weight/2
  alter vctlp dc = $&high
  alter vctln dc = $&low
  ac dec 20 1e7 2e10
  let gain = db((v(iop)-v(ion))/(v(inp)-v(inn)))
  let sign = real((v(iop)-v(ion))/(v(inp)-v(inn)))
  meas ac gain_100m find gain at=1e8
  meas ac sign_100m find sign at=1e8
  meas ac gain_worst max gain from=1e8 to=1e10
  if case = 1
    echo "figure: gain_db = $&gain_100m"
    let const.gain_full = gain_100m
  end
  if case = 2
    echo "figure: gain_mid_db = $&gain_100m"
  end
  if case = 3
    echo "figure: gain_zero_db = $&gain_worst"
  end
  if case = 4
    let polarity = sign_100m
    echo "figure: gain_negative_db = $&gain_100m"
    echo "figure: negative_sign = $&polarity"
  end
end

* ------------------------------------------------------------------------------
* Incremental gain on a settled long run
* ------------------------------------------------------------------------------
* Small NEXT riding on a 0.45 Vppd long run must see nearly the quiet gain,
* so the input is held at +0.225 V differential and the AC gain is taken again.
let high = supply_cc - 0.3 + 0.075
let low = supply_cc - 0.3 - 0.075
alter vctlp dc = $&high
alter vctln dc = $&low
alter vsp dc = 0.1125
alter vsn dc = -0.1125
ac lin 1 1e8 1e8
let settled = db((v(iop)-v(ion))/(v(inp)-v(inn)))
let change = settled - gain_full
echo "figure: gain_settled_change_db = $&change"
alter vsp dc = 0
alter vsn dc = 0

* ------------------------------------------------------------------------------
* 1 dB compression at 1 GHz, full weight
* ------------------------------------------------------------------------------
* The fundamental is taken over the last two periods. The loss is held against
* the 50 mVppd gain and interpolated where it crosses 1 dB.
let high = supply_cc - 0.3 + 0.075
let low = supply_cc - 0.3 - 0.075
alter vctlp dc = $&high
alter vctln dc = $&low
foreach vppd 0.05 0.3 0.45 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.4
  let side = $vppd/4
  alter @vsp[sin] = [ 0 $&side 1e9 ]
  let side = -$vppd/4
  alter @vsn[sin] = [ 0 $&side 1e9 ]
  tran 1p 4n 0 1p
  linearize v(inp) v(inn) v(iop) v(ion)
  let phase = 2*pi*1e9*time
  let window = time ge 2n
  let vin = (v(inp)-v(inn))*window
  let vout = (v(iop)-v(ion))*window
  let in_amp = 2*sqrt(mean(vin*sin(phase))^2 + mean(vin*cos(phase))^2)/mean(window)
  let out_amp = 2*sqrt(mean(vout*sin(phase))^2 + mean(vout*cos(phase))^2)/mean(window)
  let ratio = out_amp/in_amp
  let in_vppd = 2*in_amp
  if $vppd < 0.1
    let const.small = ratio
  else
    let loss = -db(ratio/small)
    if p1db = 0
      if loss ge 1
        let const.p1db = previous_vppd + (in_vppd - previous_vppd)*(1 - previous_loss)/(loss - previous_loss)
      end
    end
    let const.previous_loss = loss
  end
  let const.previous_vppd = in_vppd
  destroy
  * The crossing rests on the two inputs around it, so larger ones are not run.
  if const.p1db > 0
    break
  end
end

* A sweep that never loses 1 dB reports its largest input as a lower bound.
if p1db = 0
  echo "p1db_in_vppd: no 1 dB loss within the sweep"
  let const.p1db = previous_vppd
end
echo "figure: p1db_in_vppd = $&p1db"
.endc
.end
