model extraction: tap weight and victim gains, victim path transfer
* ==============================================================================
* gains.sp  tap weight and victim gains and the victim path's DC transfer
* ==============================================================================
.include $ROOT/channel/backplane.sp
.include $ROOT/spice/levels/delay_line.sp
.include $ROOT/spice/levels/fir.sp
.include $ROOT/spice/levels/canceller.sp
* KLU met singular matrices in these DC analyses, so the default solver runs here.
.options noinit method=gear maxord=2
.include $ROOT/model/decks/supplies.sp

* far-end source for the DC sweeps
vfarcm farcm 0 {vcc-0.25}
vdiff dd 0 dc 0
efarp farp farcm dd 0 0.5
efarn farn farcm dd 0 -0.5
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
.include $ROOT/model/decks/slicer_pairs.sp

* HBT self-heating (about 5 ns for the VGAs' Nx=2 devices) lifts the DC gains
* by 1.5 to 3.5 % over the gain at signal frequencies, so the victim gain at
* the response runs' code is also taken at 100 MHz and the DC gains are
* scaled to it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save all
$SWEEPS
wrdata linear.txt out
alter vdiff ac = 1
ac lin 1 100meg 100meg
let g = real((v(slp) - v(sln))/(v(ctp) - v(ctn)))
echo "record: signal $UNITY $&g"
rusage all
echo "record: done 1"
.endc
.end
