model extraction: $PURPOSE
* ==============================================================================
* front.sp  channel, front end and canceller on the comparator inputs
* ==============================================================================
.include $ROOT/channel/backplane.sp
.include $ROOT/spice/levels/delay_line.sp
.include $ROOT/spice/levels/fir.sp
.include $ROOT/spice/levels/canceller.sp
$OPTIONS
.include $ROOT/model/decks/supplies.sp

* far end, local driver into the connector, serialiser copy into the canceller
$FAR_END
rfarp farp txp 50
rfarn farn txn 50
xchannel txp txn padp padn aggtxp aggtxn channel
$AGGRESSOR
ragtp agtp aggtxp 50
ragtn agtn aggtxn 50
$SERIALISER
ragsp agsp aggp 50
ragsn agsn aggn 50

* codes, front end and load
$CODES
.include $ROOT/model/decks/front_end.sp
.include $ROOT/model/decks/slicer_preamps.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(slp) v(sln)
optran 0 0 0 20p 15n 0
tran 0.5p $STOP 0 $STEP
let out = v(slp) - v(sln)
wrdata $TABLE out
rusage all
echo "record: done 1"
.endc
.end
