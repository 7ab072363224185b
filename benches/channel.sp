Vanext channel bench: backplane model, pad and termination
* ==============================================================================
* channel.sp  channel loss, NEXT and victim pulse at the pad
* ==============================================================================
* Three copies of the channel run side by side. The first has ideal 50 Ohm
* ends and gives the channel's own S21. The second carries the victim pulse
* and long run into pad_esd and rx_term with the aggressor quiet. The third
* carries the aggressor PRBS31 with the victim quiet.

.include $ROOT/channel/backplane.sp
.include $ROOT/benches/channel_stimulus.sp

.param cm={vcc-0.25}
.options noinit

* supply
vvcc vcc 0 {vcc}

* ------------------------------------------------------------------------------
* Channel alone
* ------------------------------------------------------------------------------
vsp s21_srcp 0 dc {cm} ac 0.5
vsn s21_srcn 0 dc {cm} ac -0.5
rsp s21_srcp s21_inp 50
rsn s21_srcn s21_inn 50
xs21 s21_inp s21_inn s21_outp s21_outn s21_aggp s21_aggn channel
rs21load s21_outp s21_outn 100
rs21aggp s21_aggp agg_quiet 50
rs21aggn s21_aggn agg_quiet 50
vs21agg agg_quiet 0 {cm}

* ------------------------------------------------------------------------------
* Victim pulse, aggressor quiet
* ------------------------------------------------------------------------------
* The series AC sources give the loss to the loaded pad in the same copy.
vpulseacp pulse_acp pulse_srcp dc 0 ac 0.5
vpulseacn pulse_acn pulse_srcn dc 0 ac -0.5
rpulsep pulse_acp pulse_inp 50
rpulsen pulse_acn pulse_inn 50
xpulse pulse_inp pulse_inn pulse_padp pulse_padn pulse_aggp pulse_aggn channel
rpulseaggp pulse_aggp agg_quiet 50
rpulseaggn pulse_aggn agg_quiet 50
xpulsepadp pulse_padp pulse_corep vcc 0 pad_esd
xpulsepadn pulse_padn pulse_coren vcc 0 pad_esd
xpulseterm pulse_corep pulse_coren vcc 0 rx_term

* ------------------------------------------------------------------------------
* Aggressor PRBS31, victim quiet
* ------------------------------------------------------------------------------
rnextp agg_srcp next_aggp 50
rnextn agg_srcn next_aggn 50
xnext next_inp next_inn next_padp next_padn next_aggp next_aggn channel
rnextvicp next_inp victim_quiet 50
rnextvicn next_inn victim_quiet 50
vnextvic victim_quiet 0 {cm}
xnextpadp next_padp next_corep vcc 0 pad_esd
xnextpadn next_padn next_coren vcc 0 pad_esd
xnextterm next_corep next_coren vcc 0 rx_term

.control
set num_threads=1

* loss at 5 GHz
ac lin 400 50e6 20e9
let s21 = (v(s21_outp) - v(s21_outn)) / 0.5
let pad21 = (v(pulse_padp) - v(pulse_padn)) / 0.5
meas ac s21_5g find vdb(s21) at=5e9
meas ac pad21_5g find vdb(pad21) at=5e9
let loss = -s21_5g
let loss_pad = -pad21_5g
set loss_value = "$&loss"
set loss_pad_value = "$&loss_pad"

* pulse, long run and NEXT
tran 1p 17n 0 2p
let victim = v(pulse_padp) - v(pulse_padn)
let next = v(next_padp) - v(next_padn)
meas tran base find victim at=0.9n
meas tran peak max victim from=1.5n to=4n
meas tran tpeak max_at victim from=1.5n to=4n
let tpre = tpeak - 100p
let tpost = tpeak + 100p
meas tran pre find victim at=$&tpre
meas tran post find victim at=$&tpost
meas tran longrun find victim at=17n
meas tran nextpp pp next from=1.3n to=17n
let h0 = 1000 * (peak - base)
let h1 = 1000 * (post - base)
let hm1 = 1000 * (pre - base)
let long = 1000 * (longrun - base)
let next_mv = 1000 * nextpp
* the isolated one is centred on 1.065 ns at the source
let delay = 1e12 * (tpeak - 1.065n)

echo "figure: loss_db = $loss_value"
echo "figure: loss_pad_db = $loss_pad_value"
echo "figure: next_mvppd = $&next_mv"
echo "figure: pad_main_mvppd = $&h0"
echo "figure: pad_post1_mvppd = $&h1"
echo "figure: pad_pre1_mvppd = $&hm1"
echo "figure: pad_long_mvppd = $&long"
echo "figure: peak_delay_ps = $&delay"
.endc

.end
