* ==============================================================================
* monitor.sp  monitor slicer, phase delay, retimer and converter
* ==============================================================================
.subckt monitor inp inn ckp ckn ck125p ck125n m
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b
+ code6 code5 code4 code3 code2 code1 code0 vbn vcas vcc vdd gnd

* ------------------------------------------------------------------------------
* Sampling clock
* ------------------------------------------------------------------------------
xdelay   ckp ckn dckp dckn code6 code5 code4 code3 code2 code1 code0
+        vbn vcas vcc vdd gnd monitor_delay

* The delay cells leave the clock at L1, and the slicer's clock pairs need L2.
xshift   dckp dckn mckp mckn vbn vcas vcc gnd clk_follower

* ------------------------------------------------------------------------------
* Slicer
* ------------------------------------------------------------------------------
xslicer  inp inn mckp mckn sqp sqn trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+        thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b
+        vbn vcas vcc gnd comparator

* ------------------------------------------------------------------------------
* Retimer and converter
* ------------------------------------------------------------------------------
* The retimer follows the slicer while ck125p is low and holds while it is high.
* ck125p also drives the clock converter, so m is held from the rising edge on
* which cmos_demux takes it until half a cycle later.
xretime  sqp sqn ck125n ck125p rqp rqn vbn vcas vcc gnd cml_latch itail=0.35m
xconvert rqp rqn m vbn vcas vcc vdd gnd cml2cmos

* wiring
* The routes from the delay line to the slicer and from the slicer to the retimer
* are estimated inside monitor_delay and comparator.
cw_rqp   rqp  gnd 8f                                      ; wire estimate, retimer to converter
cw_rqn   rqn  gnd 8f                                      ; wire estimate, retimer to converter
.ends monitor
