* ==============================================================================
* slicer.sp  behavioural comparator, DFE mux, latches and dividers
* ==============================================================================
* A latch is node m on 10 fF, driven towards the input while its clock is
* high and towards its own sign while the clock is low. The 1 mV input offset
* stands in for mismatch, so a divider leaves its balanced start.

.subckt blatch dp dn ckp ckn m vcc gnd
.param tau=8p
bm gnd m i={10f/tau*(0.5*(1+tanh((v(ckp)-v(ckn))/0.03))*(tanh((v(dp)-v(dn)+1m)/0.02)-v(m))+0.5*(1-tanh((v(ckp)-v(ckn))/0.03))*(tanh(4*v(m))-v(m)))}
cm m gnd 10f
.ends blatch

.subckt comparator inp inn ckp ckn qp qn trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0
+ thr7_b thr6_b thr5_b thr4_b thr3_b thr2_b thr1_b thr0_b vbn vcas vcc gnd
* preamp with threshold and trim
bthr t gnd v={2m*(-128*(v(thr7)>0.6)+64*(v(thr6)>0.6)+32*(v(thr5)>0.6)+16*(v(thr4)>0.6)+8*(v(thr3)>0.6)+4*(v(thr2)>0.6)+2*(v(thr1)>0.6)+(v(thr0)>0.6))+1.5m*(-64*(v(trim6)>0.6)+32*(v(trim5)>0.6)+16*(v(trim4)>0.6)+8*(v(trim3)>0.6)+4*(v(trim2)>0.6)+2*(v(trim1)>0.6)+(v(trim0)>0.6))}
bpre pre gnd v={v(inp)-v(inn)-v(t)}
* master on low clock, slave on high clock
xm pre gnd ckn ckp m vcc gnd blatch
xs m gnd ckp ckn s vcc gnd blatch
eqp qp gnd value={v(vcc)-0.15+0.15*v(s)}
eqn qn gnd value={v(vcc)-0.15-0.15*v(s)}
isup vcc gnd 2.5m
.ends comparator

.subckt dfe_mux ap an bp bn selp seln outp outn vbn vcas vcc gnd
.param itail=0.4m ifollow=0.2m
bw w gnd v={0.5*(1+tanh((v(selp)-v(seln))/0.03))}
bo o gnd v={v(w)*(v(ap)-v(an))+(1-v(w))*(v(bp)-v(bn))}
ro o o2 1k
co o2 gnd 5f
eop outp gnd value={v(vcc)-0.15+0.5*v(o2)}
eon outn gnd value={v(vcc)-0.15-0.5*v(o2)}
isup vcc gnd {itail+2*ifollow}
.ends dfe_mux

.subckt cml_latch dp dn ckp ckn qp qn vbn vcas vcc gnd
.param itail=1m
xl dp dn ckp ckn m vcc gnd blatch
eqp qp gnd value={v(vcc)-0.15+0.15*v(m)}
eqn qn gnd value={v(vcc)-0.15-0.15*v(m)}
isup vcc gnd {itail}
.ends cml_latch

.subckt clk_buf ckp ckn outp outn vbn vcas vcc gnd
rtp ckp ct 50
rtn ckn ct 50
cct ct gnd 2p
bx x gnd v={tanh((v(ckp)-v(ckn))/0.05)}
rx x x2 1k
cx x2 gnd 8f
eop outp gnd value={v(vcc)-1.05+0.15*v(x2)}
eon outn gnd value={v(vcc)-1.05-0.15*v(x2)}
isup vcc gnd 3m
.ends clk_buf

.subckt clk_follower inp inn outp outn vbn vcas vcc gnd
eop outp gnd value={v(inp)-0.9}
eon outn gnd value={v(inn)-0.9}
isup vcc gnd 1.6m
.ends clk_follower

.subckt div2 ckp ckn qip qin qqp qqn lqp lqn vbn vcas vcc gnd
.param itail=0.4m ifollow=0.3m
xm sn sp ckp ckn m vcc gnd blatch
xs m gnd ckn ckp s vcc gnd blatch
esp sp gnd s gnd 1
esn sn gnd gnd gnd 1
eip qip gnd value={v(vcc)-1.05+0.15*v(m)}
ein qin gnd value={v(vcc)-1.05-0.15*v(m)}
eqp qqp gnd value={v(vcc)-1.05+0.15*v(s)}
eqn qqn gnd value={v(vcc)-1.05-0.15*v(s)}
elqp lqp gnd value={v(vcc)-0.15+0.15*v(s)}
elqn lqn gnd value={v(vcc)-0.15-0.15*v(s)}
isup vcc gnd {2*itail+4*ifollow}
.ends div2

.subckt cml2cmos inp inn out vbn vcas vcc vdd gnd
bx x gnd v={v(vdd)*0.5*(1+tanh((v(inp)-v(inn))/0.02))}
rx x out 1k
cx out gnd 10f
isup vcc gnd 0.3m
.ends cml2cmos
