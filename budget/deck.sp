Vanext budget: channel, pad, termination and CTLE at $corner
* ==============================================================================
* deck.sp  step responses for the budget, filled in by budget.py
* ==============================================================================
$header
.include $root/channel/backplane.sp
.include $root/spice/pad_esd.sp
.include $root/spice/rx_term.sp
.include $root/spice/ctle.sp
.include $root/spice/bias.sp
.options noinit

* supplies, bias and peaking code
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref vcc iref 100u
riref vcc iref 1meg
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias
vpeak1 peak1 0 {$peak1*vdd}
vpeak0 peak0 0 {$peak0*vdd}
vquiet quiet 0 {vcc-0.25}

* summation-node input follower, copied devices
.subckt follower in vbn vcas vcc gnd
xqf vcc in f gnd npn13G2 Nx=1
xqc f vcas t gnd npn13G2 Nx=1
xmt t vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
cwire in gnd 20f                   ; wire estimate, 80 um to the summation node
.ends follower

* channel, pads, termination and CTLE on its follower loads
.subckt front inp inn aggp aggn padp padn outp outn peak1 peak0 vbn vbs vcas vcc vdd gnd
xchannel inp inn padp padn aggp aggn channel
xpadp padp corep vcc gnd pad_esd
xpadn padn coren vcc gnd pad_esd
xterm corep coren vcc gnd rx_term
xctle corep coren outp outn peak1 peak0 vbn vcas vcc vdd gnd ctle
xloadp outp vbs vcas vcc gnd follower
xloadn outn vbs vcas vcc gnd follower
.ends front

* scale-4 CTLE replica fed like the FIR load, 30 Ohm a side near vcc - 0.25 V
.subckt replica sp sn outp outn peak1 peak0 vbn vbs vcas vcc vdd gnd
rsp sp inp 30
rsn sn inn 30
cwp inp gnd 10f                    ; wire estimate, 40 um from the FIR load
cwn inn gnd 10f                    ; wire estimate, 40 um from the FIR load
xrep inp inn outp outn peak1 peak0 vbn vcas vcc vdd gnd ctle scale=4
xloadp outp vbs vcas vcc gnd follower
xloadn outn vbs vcas vcc gnd follower
.ends replica

* far-end step on the victim, aggressor quiet
$victim_source
rvp vsp vinp 50
rvn vsn vinn 50
rvap quiet vap 50
rvan quiet van 50
xvictim vinp vinn vap van vpadp vpadn voutp voutn peak1 peak0 vbn_front vbn_sum vcas vcc vdd 0 front

* local aggressor step, victim quiet
$aggressor_source
rnp quiet ninp 50
rnn quiet ninn 50
rnap asp naggp 50
rnan asn naggn 50
xnext ninp ninn naggp naggn npadp npadn noutp noutn peak1 peak0 vbn_front vbn_sum vcas vcc vdd 0 front

* replicas at the plan's and the built tap edge
$plan_source
xrplan r0p r0n r0outp r0outn peak1 peak0 vbn_canc vbn_sum vcas vcc vdd 0 replica
$built_source
xrbuilt r1p r1n r1outp r1outn peak1 peak0 vbn_canc vbn_sum vcas vcc vdd 0 replica

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p $stop 0 2p
let victim_pad = v(vpadp) - v(vpadn)
let victim_ctle = v(voutp) - v(voutn)
let next_pad = v(npadp) - v(npadn)
let next_ctle = v(noutp) - v(noutn)
let replica_plan = v(r0outp) - v(r0outn)
let replica_built = v(r1outp) - v(r1outn)
wrdata steps.txt victim_pad victim_ctle next_pad next_ctle replica_plan replica_built
echo "figure: done = 1"
.endc
.end
