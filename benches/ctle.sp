ctle testbench: peaking per code, replica tracking and linearity
* ==============================================================================
* ctle.sp  CTLE and scale-4 replica on follower loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc      vcc      0  {vcc}
vccctle  vccc     0  {vcc}
vccrep   vccr     0  {vcc}
vdd      vdd      0  {vdd}
iref     vcc      iref  100u
rref     vcc      iref  1meg
xbias iref vbn vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias
* ------------------------------------------------------------------------------
* Source, 50 Ohm per side into the 50 Ohm termination
* ------------------------------------------------------------------------------
* The pad sees half the source voltage. The termination centre is held at the
* far-end common mode, so no DC flows in the line.
vterm  term  0     {vcc-0.25}
vsp    sp    term  dc 0 ac  1  sin(0  0.05 1g)
vsn    sn    term  dc 0 ac -1  sin(0 -0.05 1g)
rsp    sp    inp   50
rsn    sn    inn   50
rtp    inp   term  50
rtn    inn   term  50

* peaking code
vpeak1 peak1 0 0
vpeak0 peak0 0 0

* ------------------------------------------------------------------------------
* Equaliser and replica
* ------------------------------------------------------------------------------
xctle  inp inn outp outn peak1 peak0 vbn vcas vccc vdd 0 ctle
xrep   inp inn repp repn peak1 peak0 vbn vcas vccr vdd 0 ctle scale=4

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Each output drives the input follower of the summation node (copied
* devices) and 20 fF of wire. The replica sees the same follower.
.subckt follower in vbn vcas vcc gnd
xqf   vcc in  f  gnd npn13G2 Nx=1
xqc   f   vcas t gnd npn13G2 Nx=1
xmt   t   vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
cwire in  gnd 20f
.ends follower

xloadp outp vbn vcas vcc 0 follower
xloadn outn vbn vcas vcc 0 follower
xloadrp repp vbn vcas vcc 0 follower
xloadrn repn vbn vcas vcc 0 follower

.csparam supply_cc = {vcc}
.csparam supply_dd = {vdd}

.control
set num_threads=1

* results kept across analyses
setplot const
let dc_gain = 0
let replica_worst = 0
let worst = 0
let small = 1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let supply_ma = -1000*i(vccctle)
let replica_ma = -1000*i(vccrep)
let out_cm = supply_cc - v(outp)
echo "figure: supply_ma = $&supply_ma"
echo "figure: replica_supply_ma = $&replica_ma"
echo "figure: out_cm_below_vcc = $&out_cm"

* ------------------------------------------------------------------------------
* AC per peaking code
* ------------------------------------------------------------------------------
* 10 MHz stands for DC. The replica is compared with the full cell on the same
* code from 0.1 to 8 GHz.
foreach code 0 1 2 3
  let bit1 = floor($code/2)
  let bit0 = $code - 2*bit1
  let level1 = bit1*supply_dd
  let level0 = bit0*supply_dd
  alter vpeak1 dc = $&level1
  alter vpeak0 dc = $&level0
  ac dec 40 1e7 2e10
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let rgain = db((v(repp)-v(repn))/(v(inp)-v(inn)))
  meas ac gain_dc find gain at=1e7
  meas ac gain_5g find gain at=5e9
  let peak = gain_5g - gain_dc
  echo "figure: peak_db_code$code = $&peak"
  if $code = 0
    let const.dc_gain = gain_dc
  end
  let mismatch = abs(rgain - gain)
  meas ac mismatch_max max mismatch from=1e8 to=8e9
  if mismatch_max > replica_worst
    let const.replica_worst = mismatch_max
  end
end
echo "figure: dc_gain_db = $&dc_gain"
echo "figure: replica_error_db = $&replica_worst"

* ------------------------------------------------------------------------------
* Linearity at 1 GHz, codes 0 and 3
* ------------------------------------------------------------------------------
* The fundamental is taken over the last two periods. Gain at 0.6 Vppd at the
* pad is compared with gain at 0.1 Vppd.
foreach code 0 3
  let level = $code/3*supply_dd
  alter vpeak1 dc = $&level
  alter vpeak0 dc = $&level
  foreach amp 0.05 0.3
    alter @vsp[sin] = [ 0 $amp 1e9 ]
    alter @vsn[sin] = [ 0 -$amp 1e9 ]
    tran 1p 4n 0 1p
    linearize v(inp) v(inn) v(outp) v(outn)
    let phase = 2*pi*1e9*time
    let window = time ge 2n
    let vin = (v(inp)-v(inn))*window
    let vout = (v(outp)-v(outn))*window
    let in_amp = sqrt(mean(vin*sin(phase))^2 + mean(vin*cos(phase))^2)
    let out_amp = sqrt(mean(vout*sin(phase))^2 + mean(vout*cos(phase))^2)
    let ratio = out_amp/in_amp
    if $amp < 0.1
      let const.small = ratio
    else
      let loss = -db(ratio/small)
      echo "figure: compression_db_code$code = $&loss"
      if loss > worst
        let const.worst = loss
      end
    end
    destroy
  end
end
echo "figure: compression_db_0p6vppd = $&worst"
.endc
.end
