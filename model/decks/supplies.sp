* ==============================================================================
* supplies.sp  supplies, reference current and bias of the extraction decks
* ==============================================================================
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref vcc iref 100u
riref vcc iref 1meg
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv vcas vcc vdd 0 bias
