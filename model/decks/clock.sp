model extraction: clock buffer with its load
* ==============================================================================
* clock.sp  clock buffer with the lane's DFE and first divider as its load
* ==============================================================================
.include $ROOT/spice/levels/dfe.sp
.options noinit method=gear maxord=2 klu
.include $ROOT/model/decks/supplies.sp

vckp ck0p 0 PULSE({vcc-0.5} {vcc+0.1} $PHASE 25p 25p 75p 200p)
vckn ck0n 0 PULSE({vcc+0.1} {vcc-0.5} $PHASE 25p 25p 75p 200p)
rckp ck0p ckp 50
rckn ck0n ckn 50
* slicer inputs held at the summation node's level
vslp slps 0 {vcc-1.05}
vsln slns 0 {vcc-1.05}
rslp slps slp 50
rsln slns sln 50
$CODES
xckb ckp ckn ckep cken vbn_clk vcas vcc 0 clk_buf
xdfe $DFE_NETS dfe
xdiv ckep cken ip in qp qn qlp qln vbn_demux vcas vcc 0 div2 itail=0.4m ifollow=0.25m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ckep) v(cken)
optran 0 0 0 20p 15n 0
tran 0.5p $STOP 0 $STEP
let clock = v(ckep) - v(cken)
wrdata clock.txt clock
rusage all
echo "record: done 1"
.endc
.end
