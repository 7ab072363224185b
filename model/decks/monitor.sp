model extraction: monitor clock delay against code
* ==============================================================================
* monitor.sp  monitor phase delay, clock follower and slicer on the 5 GHz clock
* ==============================================================================
.include $ROOT/spice/levels/monitor_delay.sp
.options noinit method=gear maxord=2 klu
.include $ROOT/model/decks/supplies.sp

vckp ck0p 0 PULSE({vcc-0.5} {vcc+0.1} $PHASE 25p 25p 75p 200p)
vckn ck0n 0 PULSE({vcc+0.1} {vcc-0.5} $PHASE 25p 25p 75p 200p)
rckp ck0p ckp 50
rckn ck0n ckn 50
* slicer inputs held at the summation node's level, codes at zero
vslp slps 0 {vcc-1.05}
vsln slns 0 {vcc-1.05}
rslp slps slp 50
rsln slns sln 50
$CODES
vc_mdl0 mdl0 0 0
vc_mdl1 mdl1 0 0
vc_mdl2 mdl2 0 0
vc_mdl3 mdl3 0 0
vc_mdl4 mdl4 0 0
vc_mdl5 mdl5 0 0
vc_mdl6 mdl6 0 0
xdelay ckp ckn dckp dckn mdl6 mdl5 mdl4 mdl3 mdl2 mdl1 mdl0 vbn_slice vcas vcc vdd 0 monitor_delay
xshift dckp dckn mckp mckn vbn_slice vcas vcc 0 clk_follower
xslicer slp sln mckp mckn sqp sqn trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0
+ thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b vbn_slice vcas vcc 0 comparator

* Each code starts from its own pseudo-transient, after which the delay
* DAC's tuning node has settled.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ckp) v(ckn) v(mckp) v(mckn)
optran 0 0 0 20p 15n 0
$SWEEP
rusage all
echo "record: done 1"
.endc
.end
