* ==============================================================================
* cmos_demux.sp  behavioural CMOS 1:4, written by make_cmos_demux.py
* ==============================================================================
* Generated file: edit make_cmos_demux.py and run it again.

.subckt cmos_demux d7 d6 d5 d4 d3 d2 d1 d0 m ck word31 word30
+ word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18
+ word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6
+ word5 word4 word3 word2 word1 word0 mon3 mon2 mon1 mon0 clk312 vdd
+ gnd

* divide by four on falling edges
bckb gnd ckb i={500u*(v(vdd)*(1-0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05)))-v(ckb))}
cckb ckb gnd 5f
bt1b gnd t1b i={500u*(v(vdd)*(1-0.5*(1+tanh((v(t1)-0.5*v(vdd))/0.05)))-v(t1b))}
ct1b t1b gnd 5f
bt2b gnd t2b i={500u*(v(vdd)*(1-0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05)))-v(t2b))}
ct2b t2b gnd 5f
bxt1m gnd xt1m i={500u*(0.5*(1-tanh((v(ckb)-0.5*v(vdd))/0.05))*(v(t1b)-v(xt1m))+0.5*(1+tanh((v(ckb)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xt1m)-0.5*v(vdd))/0.05))-v(xt1m)))}
cxt1m xt1m gnd 5f
bxt1 gnd t1 i={500u*(0.5*(1+tanh((v(ckb)-0.5*v(vdd))/0.05))*(v(xt1m)-v(t1))+0.5*(1-tanh((v(ckb)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(t1)-0.5*v(vdd))/0.05))-v(t1)))}
cxt1 t1 gnd 5f
bxt2m gnd xt2m i={500u*(0.5*(1-tanh((v(t1)-0.5*v(vdd))/0.05))*(v(t2b)-v(xt2m))+0.5*(1+tanh((v(t1)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xt2m)-0.5*v(vdd))/0.05))-v(xt2m)))}
cxt2m xt2m gnd 5f
bxt2 gnd clk312 i={500u*(0.5*(1+tanh((v(t1)-0.5*v(vdd))/0.05))*(v(xt2m)-v(clk312))+0.5*(1-tanh((v(t1)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))-v(clk312)))}
cxt2 clk312 gnd 5f

* four groups of eight data bits and one monitor bit
bxs0_0m gnd xs0_0m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(d0)-v(xs0_0m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs0_0m)-0.5*v(vdd))/0.05))-v(xs0_0m)))}
cxs0_0m xs0_0m gnd 5f
bxs0_0 gnd s0_0 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs0_0m)-v(s0_0))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s0_0)-0.5*v(vdd))/0.05))-v(s0_0)))}
cxs0_0 s0_0 gnd 5f
bxs0_1m gnd xs0_1m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(d1)-v(xs0_1m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs0_1m)-0.5*v(vdd))/0.05))-v(xs0_1m)))}
cxs0_1m xs0_1m gnd 5f
bxs0_1 gnd s0_1 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs0_1m)-v(s0_1))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s0_1)-0.5*v(vdd))/0.05))-v(s0_1)))}
cxs0_1 s0_1 gnd 5f
bxs0_2m gnd xs0_2m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(d2)-v(xs0_2m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs0_2m)-0.5*v(vdd))/0.05))-v(xs0_2m)))}
cxs0_2m xs0_2m gnd 5f
bxs0_2 gnd s0_2 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs0_2m)-v(s0_2))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s0_2)-0.5*v(vdd))/0.05))-v(s0_2)))}
cxs0_2 s0_2 gnd 5f
bxs0_3m gnd xs0_3m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(d3)-v(xs0_3m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs0_3m)-0.5*v(vdd))/0.05))-v(xs0_3m)))}
cxs0_3m xs0_3m gnd 5f
bxs0_3 gnd s0_3 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs0_3m)-v(s0_3))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s0_3)-0.5*v(vdd))/0.05))-v(s0_3)))}
cxs0_3 s0_3 gnd 5f
bxs0_4m gnd xs0_4m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(d4)-v(xs0_4m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs0_4m)-0.5*v(vdd))/0.05))-v(xs0_4m)))}
cxs0_4m xs0_4m gnd 5f
bxs0_4 gnd s0_4 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs0_4m)-v(s0_4))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s0_4)-0.5*v(vdd))/0.05))-v(s0_4)))}
cxs0_4 s0_4 gnd 5f
bxs0_5m gnd xs0_5m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(d5)-v(xs0_5m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs0_5m)-0.5*v(vdd))/0.05))-v(xs0_5m)))}
cxs0_5m xs0_5m gnd 5f
bxs0_5 gnd s0_5 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs0_5m)-v(s0_5))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s0_5)-0.5*v(vdd))/0.05))-v(s0_5)))}
cxs0_5 s0_5 gnd 5f
bxs0_6m gnd xs0_6m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(d6)-v(xs0_6m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs0_6m)-0.5*v(vdd))/0.05))-v(xs0_6m)))}
cxs0_6m xs0_6m gnd 5f
bxs0_6 gnd s0_6 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs0_6m)-v(s0_6))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s0_6)-0.5*v(vdd))/0.05))-v(s0_6)))}
cxs0_6 s0_6 gnd 5f
bxs0_7m gnd xs0_7m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(d7)-v(xs0_7m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs0_7m)-0.5*v(vdd))/0.05))-v(xs0_7m)))}
cxs0_7m xs0_7m gnd 5f
bxs0_7 gnd s0_7 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs0_7m)-v(s0_7))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s0_7)-0.5*v(vdd))/0.05))-v(s0_7)))}
cxs0_7 s0_7 gnd 5f
bxsm0m gnd xsm0m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(m)-v(xsm0m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xsm0m)-0.5*v(vdd))/0.05))-v(xsm0m)))}
cxsm0m xsm0m gnd 5f
bxsm0 gnd sm0 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xsm0m)-v(sm0))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(sm0)-0.5*v(vdd))/0.05))-v(sm0)))}
cxsm0 sm0 gnd 5f
bxs1_0m gnd xs1_0m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s0_0)-v(xs1_0m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs1_0m)-0.5*v(vdd))/0.05))-v(xs1_0m)))}
cxs1_0m xs1_0m gnd 5f
bxs1_0 gnd s1_0 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs1_0m)-v(s1_0))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s1_0)-0.5*v(vdd))/0.05))-v(s1_0)))}
cxs1_0 s1_0 gnd 5f
bxs1_1m gnd xs1_1m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s0_1)-v(xs1_1m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs1_1m)-0.5*v(vdd))/0.05))-v(xs1_1m)))}
cxs1_1m xs1_1m gnd 5f
bxs1_1 gnd s1_1 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs1_1m)-v(s1_1))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s1_1)-0.5*v(vdd))/0.05))-v(s1_1)))}
cxs1_1 s1_1 gnd 5f
bxs1_2m gnd xs1_2m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s0_2)-v(xs1_2m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs1_2m)-0.5*v(vdd))/0.05))-v(xs1_2m)))}
cxs1_2m xs1_2m gnd 5f
bxs1_2 gnd s1_2 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs1_2m)-v(s1_2))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s1_2)-0.5*v(vdd))/0.05))-v(s1_2)))}
cxs1_2 s1_2 gnd 5f
bxs1_3m gnd xs1_3m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s0_3)-v(xs1_3m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs1_3m)-0.5*v(vdd))/0.05))-v(xs1_3m)))}
cxs1_3m xs1_3m gnd 5f
bxs1_3 gnd s1_3 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs1_3m)-v(s1_3))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s1_3)-0.5*v(vdd))/0.05))-v(s1_3)))}
cxs1_3 s1_3 gnd 5f
bxs1_4m gnd xs1_4m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s0_4)-v(xs1_4m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs1_4m)-0.5*v(vdd))/0.05))-v(xs1_4m)))}
cxs1_4m xs1_4m gnd 5f
bxs1_4 gnd s1_4 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs1_4m)-v(s1_4))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s1_4)-0.5*v(vdd))/0.05))-v(s1_4)))}
cxs1_4 s1_4 gnd 5f
bxs1_5m gnd xs1_5m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s0_5)-v(xs1_5m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs1_5m)-0.5*v(vdd))/0.05))-v(xs1_5m)))}
cxs1_5m xs1_5m gnd 5f
bxs1_5 gnd s1_5 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs1_5m)-v(s1_5))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s1_5)-0.5*v(vdd))/0.05))-v(s1_5)))}
cxs1_5 s1_5 gnd 5f
bxs1_6m gnd xs1_6m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s0_6)-v(xs1_6m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs1_6m)-0.5*v(vdd))/0.05))-v(xs1_6m)))}
cxs1_6m xs1_6m gnd 5f
bxs1_6 gnd s1_6 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs1_6m)-v(s1_6))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s1_6)-0.5*v(vdd))/0.05))-v(s1_6)))}
cxs1_6 s1_6 gnd 5f
bxs1_7m gnd xs1_7m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s0_7)-v(xs1_7m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs1_7m)-0.5*v(vdd))/0.05))-v(xs1_7m)))}
cxs1_7m xs1_7m gnd 5f
bxs1_7 gnd s1_7 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs1_7m)-v(s1_7))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s1_7)-0.5*v(vdd))/0.05))-v(s1_7)))}
cxs1_7 s1_7 gnd 5f
bxsm1m gnd xsm1m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(sm0)-v(xsm1m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xsm1m)-0.5*v(vdd))/0.05))-v(xsm1m)))}
cxsm1m xsm1m gnd 5f
bxsm1 gnd sm1 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xsm1m)-v(sm1))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(sm1)-0.5*v(vdd))/0.05))-v(sm1)))}
cxsm1 sm1 gnd 5f
bxs2_0m gnd xs2_0m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s1_0)-v(xs2_0m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs2_0m)-0.5*v(vdd))/0.05))-v(xs2_0m)))}
cxs2_0m xs2_0m gnd 5f
bxs2_0 gnd s2_0 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs2_0m)-v(s2_0))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s2_0)-0.5*v(vdd))/0.05))-v(s2_0)))}
cxs2_0 s2_0 gnd 5f
bxs2_1m gnd xs2_1m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s1_1)-v(xs2_1m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs2_1m)-0.5*v(vdd))/0.05))-v(xs2_1m)))}
cxs2_1m xs2_1m gnd 5f
bxs2_1 gnd s2_1 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs2_1m)-v(s2_1))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s2_1)-0.5*v(vdd))/0.05))-v(s2_1)))}
cxs2_1 s2_1 gnd 5f
bxs2_2m gnd xs2_2m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s1_2)-v(xs2_2m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs2_2m)-0.5*v(vdd))/0.05))-v(xs2_2m)))}
cxs2_2m xs2_2m gnd 5f
bxs2_2 gnd s2_2 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs2_2m)-v(s2_2))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s2_2)-0.5*v(vdd))/0.05))-v(s2_2)))}
cxs2_2 s2_2 gnd 5f
bxs2_3m gnd xs2_3m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s1_3)-v(xs2_3m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs2_3m)-0.5*v(vdd))/0.05))-v(xs2_3m)))}
cxs2_3m xs2_3m gnd 5f
bxs2_3 gnd s2_3 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs2_3m)-v(s2_3))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s2_3)-0.5*v(vdd))/0.05))-v(s2_3)))}
cxs2_3 s2_3 gnd 5f
bxs2_4m gnd xs2_4m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s1_4)-v(xs2_4m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs2_4m)-0.5*v(vdd))/0.05))-v(xs2_4m)))}
cxs2_4m xs2_4m gnd 5f
bxs2_4 gnd s2_4 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs2_4m)-v(s2_4))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s2_4)-0.5*v(vdd))/0.05))-v(s2_4)))}
cxs2_4 s2_4 gnd 5f
bxs2_5m gnd xs2_5m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s1_5)-v(xs2_5m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs2_5m)-0.5*v(vdd))/0.05))-v(xs2_5m)))}
cxs2_5m xs2_5m gnd 5f
bxs2_5 gnd s2_5 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs2_5m)-v(s2_5))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s2_5)-0.5*v(vdd))/0.05))-v(s2_5)))}
cxs2_5 s2_5 gnd 5f
bxs2_6m gnd xs2_6m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s1_6)-v(xs2_6m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs2_6m)-0.5*v(vdd))/0.05))-v(xs2_6m)))}
cxs2_6m xs2_6m gnd 5f
bxs2_6 gnd s2_6 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs2_6m)-v(s2_6))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s2_6)-0.5*v(vdd))/0.05))-v(s2_6)))}
cxs2_6 s2_6 gnd 5f
bxs2_7m gnd xs2_7m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s1_7)-v(xs2_7m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs2_7m)-0.5*v(vdd))/0.05))-v(xs2_7m)))}
cxs2_7m xs2_7m gnd 5f
bxs2_7 gnd s2_7 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs2_7m)-v(s2_7))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s2_7)-0.5*v(vdd))/0.05))-v(s2_7)))}
cxs2_7 s2_7 gnd 5f
bxsm2m gnd xsm2m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(sm1)-v(xsm2m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xsm2m)-0.5*v(vdd))/0.05))-v(xsm2m)))}
cxsm2m xsm2m gnd 5f
bxsm2 gnd sm2 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xsm2m)-v(sm2))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(sm2)-0.5*v(vdd))/0.05))-v(sm2)))}
cxsm2 sm2 gnd 5f
bxs3_0m gnd xs3_0m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s2_0)-v(xs3_0m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs3_0m)-0.5*v(vdd))/0.05))-v(xs3_0m)))}
cxs3_0m xs3_0m gnd 5f
bxs3_0 gnd s3_0 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs3_0m)-v(s3_0))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s3_0)-0.5*v(vdd))/0.05))-v(s3_0)))}
cxs3_0 s3_0 gnd 5f
bxs3_1m gnd xs3_1m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s2_1)-v(xs3_1m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs3_1m)-0.5*v(vdd))/0.05))-v(xs3_1m)))}
cxs3_1m xs3_1m gnd 5f
bxs3_1 gnd s3_1 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs3_1m)-v(s3_1))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s3_1)-0.5*v(vdd))/0.05))-v(s3_1)))}
cxs3_1 s3_1 gnd 5f
bxs3_2m gnd xs3_2m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s2_2)-v(xs3_2m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs3_2m)-0.5*v(vdd))/0.05))-v(xs3_2m)))}
cxs3_2m xs3_2m gnd 5f
bxs3_2 gnd s3_2 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs3_2m)-v(s3_2))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s3_2)-0.5*v(vdd))/0.05))-v(s3_2)))}
cxs3_2 s3_2 gnd 5f
bxs3_3m gnd xs3_3m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s2_3)-v(xs3_3m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs3_3m)-0.5*v(vdd))/0.05))-v(xs3_3m)))}
cxs3_3m xs3_3m gnd 5f
bxs3_3 gnd s3_3 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs3_3m)-v(s3_3))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s3_3)-0.5*v(vdd))/0.05))-v(s3_3)))}
cxs3_3 s3_3 gnd 5f
bxs3_4m gnd xs3_4m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s2_4)-v(xs3_4m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs3_4m)-0.5*v(vdd))/0.05))-v(xs3_4m)))}
cxs3_4m xs3_4m gnd 5f
bxs3_4 gnd s3_4 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs3_4m)-v(s3_4))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s3_4)-0.5*v(vdd))/0.05))-v(s3_4)))}
cxs3_4 s3_4 gnd 5f
bxs3_5m gnd xs3_5m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s2_5)-v(xs3_5m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs3_5m)-0.5*v(vdd))/0.05))-v(xs3_5m)))}
cxs3_5m xs3_5m gnd 5f
bxs3_5 gnd s3_5 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs3_5m)-v(s3_5))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s3_5)-0.5*v(vdd))/0.05))-v(s3_5)))}
cxs3_5 s3_5 gnd 5f
bxs3_6m gnd xs3_6m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s2_6)-v(xs3_6m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs3_6m)-0.5*v(vdd))/0.05))-v(xs3_6m)))}
cxs3_6m xs3_6m gnd 5f
bxs3_6 gnd s3_6 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs3_6m)-v(s3_6))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s3_6)-0.5*v(vdd))/0.05))-v(s3_6)))}
cxs3_6 s3_6 gnd 5f
bxs3_7m gnd xs3_7m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(s2_7)-v(xs3_7m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xs3_7m)-0.5*v(vdd))/0.05))-v(xs3_7m)))}
cxs3_7m xs3_7m gnd 5f
bxs3_7 gnd s3_7 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xs3_7m)-v(s3_7))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(s3_7)-0.5*v(vdd))/0.05))-v(s3_7)))}
cxs3_7 s3_7 gnd 5f
bxsm3m gnd xsm3m i={500u*(0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(sm2)-v(xsm3m))+0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xsm3m)-0.5*v(vdd))/0.05))-v(xsm3m)))}
cxsm3m xsm3m gnd 5f
bxsm3 gnd sm3 i={500u*(0.5*(1+tanh((v(ck)-0.5*v(vdd))/0.05))*(v(xsm3m)-v(sm3))+0.5*(1-tanh((v(ck)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(sm3)-0.5*v(vdd))/0.05))-v(sm3)))}
cxsm3 sm3 gnd 5f

* output registers, oldest group in word[7:0]
bxw0m gnd xw0m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s3_0)-v(xw0m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw0m)-0.5*v(vdd))/0.05))-v(xw0m)))}
cxw0m xw0m gnd 5f
bxw0 gnd word0 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw0m)-v(word0))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word0)-0.5*v(vdd))/0.05))-v(word0)))}
cxw0 word0 gnd 5f
bxw1m gnd xw1m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s3_1)-v(xw1m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw1m)-0.5*v(vdd))/0.05))-v(xw1m)))}
cxw1m xw1m gnd 5f
bxw1 gnd word1 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw1m)-v(word1))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word1)-0.5*v(vdd))/0.05))-v(word1)))}
cxw1 word1 gnd 5f
bxw2m gnd xw2m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s3_2)-v(xw2m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw2m)-0.5*v(vdd))/0.05))-v(xw2m)))}
cxw2m xw2m gnd 5f
bxw2 gnd word2 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw2m)-v(word2))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word2)-0.5*v(vdd))/0.05))-v(word2)))}
cxw2 word2 gnd 5f
bxw3m gnd xw3m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s3_3)-v(xw3m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw3m)-0.5*v(vdd))/0.05))-v(xw3m)))}
cxw3m xw3m gnd 5f
bxw3 gnd word3 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw3m)-v(word3))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word3)-0.5*v(vdd))/0.05))-v(word3)))}
cxw3 word3 gnd 5f
bxw4m gnd xw4m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s3_4)-v(xw4m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw4m)-0.5*v(vdd))/0.05))-v(xw4m)))}
cxw4m xw4m gnd 5f
bxw4 gnd word4 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw4m)-v(word4))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word4)-0.5*v(vdd))/0.05))-v(word4)))}
cxw4 word4 gnd 5f
bxw5m gnd xw5m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s3_5)-v(xw5m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw5m)-0.5*v(vdd))/0.05))-v(xw5m)))}
cxw5m xw5m gnd 5f
bxw5 gnd word5 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw5m)-v(word5))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word5)-0.5*v(vdd))/0.05))-v(word5)))}
cxw5 word5 gnd 5f
bxw6m gnd xw6m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s3_6)-v(xw6m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw6m)-0.5*v(vdd))/0.05))-v(xw6m)))}
cxw6m xw6m gnd 5f
bxw6 gnd word6 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw6m)-v(word6))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word6)-0.5*v(vdd))/0.05))-v(word6)))}
cxw6 word6 gnd 5f
bxw7m gnd xw7m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s3_7)-v(xw7m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw7m)-0.5*v(vdd))/0.05))-v(xw7m)))}
cxw7m xw7m gnd 5f
bxw7 gnd word7 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw7m)-v(word7))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word7)-0.5*v(vdd))/0.05))-v(word7)))}
cxw7 word7 gnd 5f
bxm0m gnd xm0m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(sm3)-v(xm0m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xm0m)-0.5*v(vdd))/0.05))-v(xm0m)))}
cxm0m xm0m gnd 5f
bxm0 gnd mon0 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xm0m)-v(mon0))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(mon0)-0.5*v(vdd))/0.05))-v(mon0)))}
cxm0 mon0 gnd 5f
bxw8m gnd xw8m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s2_0)-v(xw8m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw8m)-0.5*v(vdd))/0.05))-v(xw8m)))}
cxw8m xw8m gnd 5f
bxw8 gnd word8 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw8m)-v(word8))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word8)-0.5*v(vdd))/0.05))-v(word8)))}
cxw8 word8 gnd 5f
bxw9m gnd xw9m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s2_1)-v(xw9m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw9m)-0.5*v(vdd))/0.05))-v(xw9m)))}
cxw9m xw9m gnd 5f
bxw9 gnd word9 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw9m)-v(word9))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word9)-0.5*v(vdd))/0.05))-v(word9)))}
cxw9 word9 gnd 5f
bxw10m gnd xw10m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s2_2)-v(xw10m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw10m)-0.5*v(vdd))/0.05))-v(xw10m)))}
cxw10m xw10m gnd 5f
bxw10 gnd word10 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw10m)-v(word10))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word10)-0.5*v(vdd))/0.05))-v(word10)))}
cxw10 word10 gnd 5f
bxw11m gnd xw11m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s2_3)-v(xw11m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw11m)-0.5*v(vdd))/0.05))-v(xw11m)))}
cxw11m xw11m gnd 5f
bxw11 gnd word11 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw11m)-v(word11))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word11)-0.5*v(vdd))/0.05))-v(word11)))}
cxw11 word11 gnd 5f
bxw12m gnd xw12m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s2_4)-v(xw12m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw12m)-0.5*v(vdd))/0.05))-v(xw12m)))}
cxw12m xw12m gnd 5f
bxw12 gnd word12 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw12m)-v(word12))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word12)-0.5*v(vdd))/0.05))-v(word12)))}
cxw12 word12 gnd 5f
bxw13m gnd xw13m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s2_5)-v(xw13m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw13m)-0.5*v(vdd))/0.05))-v(xw13m)))}
cxw13m xw13m gnd 5f
bxw13 gnd word13 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw13m)-v(word13))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word13)-0.5*v(vdd))/0.05))-v(word13)))}
cxw13 word13 gnd 5f
bxw14m gnd xw14m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s2_6)-v(xw14m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw14m)-0.5*v(vdd))/0.05))-v(xw14m)))}
cxw14m xw14m gnd 5f
bxw14 gnd word14 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw14m)-v(word14))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word14)-0.5*v(vdd))/0.05))-v(word14)))}
cxw14 word14 gnd 5f
bxw15m gnd xw15m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s2_7)-v(xw15m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw15m)-0.5*v(vdd))/0.05))-v(xw15m)))}
cxw15m xw15m gnd 5f
bxw15 gnd word15 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw15m)-v(word15))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word15)-0.5*v(vdd))/0.05))-v(word15)))}
cxw15 word15 gnd 5f
bxm1m gnd xm1m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(sm2)-v(xm1m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xm1m)-0.5*v(vdd))/0.05))-v(xm1m)))}
cxm1m xm1m gnd 5f
bxm1 gnd mon1 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xm1m)-v(mon1))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(mon1)-0.5*v(vdd))/0.05))-v(mon1)))}
cxm1 mon1 gnd 5f
bxw16m gnd xw16m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s1_0)-v(xw16m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw16m)-0.5*v(vdd))/0.05))-v(xw16m)))}
cxw16m xw16m gnd 5f
bxw16 gnd word16 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw16m)-v(word16))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word16)-0.5*v(vdd))/0.05))-v(word16)))}
cxw16 word16 gnd 5f
bxw17m gnd xw17m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s1_1)-v(xw17m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw17m)-0.5*v(vdd))/0.05))-v(xw17m)))}
cxw17m xw17m gnd 5f
bxw17 gnd word17 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw17m)-v(word17))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word17)-0.5*v(vdd))/0.05))-v(word17)))}
cxw17 word17 gnd 5f
bxw18m gnd xw18m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s1_2)-v(xw18m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw18m)-0.5*v(vdd))/0.05))-v(xw18m)))}
cxw18m xw18m gnd 5f
bxw18 gnd word18 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw18m)-v(word18))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word18)-0.5*v(vdd))/0.05))-v(word18)))}
cxw18 word18 gnd 5f
bxw19m gnd xw19m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s1_3)-v(xw19m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw19m)-0.5*v(vdd))/0.05))-v(xw19m)))}
cxw19m xw19m gnd 5f
bxw19 gnd word19 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw19m)-v(word19))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word19)-0.5*v(vdd))/0.05))-v(word19)))}
cxw19 word19 gnd 5f
bxw20m gnd xw20m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s1_4)-v(xw20m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw20m)-0.5*v(vdd))/0.05))-v(xw20m)))}
cxw20m xw20m gnd 5f
bxw20 gnd word20 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw20m)-v(word20))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word20)-0.5*v(vdd))/0.05))-v(word20)))}
cxw20 word20 gnd 5f
bxw21m gnd xw21m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s1_5)-v(xw21m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw21m)-0.5*v(vdd))/0.05))-v(xw21m)))}
cxw21m xw21m gnd 5f
bxw21 gnd word21 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw21m)-v(word21))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word21)-0.5*v(vdd))/0.05))-v(word21)))}
cxw21 word21 gnd 5f
bxw22m gnd xw22m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s1_6)-v(xw22m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw22m)-0.5*v(vdd))/0.05))-v(xw22m)))}
cxw22m xw22m gnd 5f
bxw22 gnd word22 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw22m)-v(word22))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word22)-0.5*v(vdd))/0.05))-v(word22)))}
cxw22 word22 gnd 5f
bxw23m gnd xw23m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s1_7)-v(xw23m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw23m)-0.5*v(vdd))/0.05))-v(xw23m)))}
cxw23m xw23m gnd 5f
bxw23 gnd word23 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw23m)-v(word23))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word23)-0.5*v(vdd))/0.05))-v(word23)))}
cxw23 word23 gnd 5f
bxm2m gnd xm2m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(sm1)-v(xm2m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xm2m)-0.5*v(vdd))/0.05))-v(xm2m)))}
cxm2m xm2m gnd 5f
bxm2 gnd mon2 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xm2m)-v(mon2))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(mon2)-0.5*v(vdd))/0.05))-v(mon2)))}
cxm2 mon2 gnd 5f
bxw24m gnd xw24m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s0_0)-v(xw24m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw24m)-0.5*v(vdd))/0.05))-v(xw24m)))}
cxw24m xw24m gnd 5f
bxw24 gnd word24 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw24m)-v(word24))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word24)-0.5*v(vdd))/0.05))-v(word24)))}
cxw24 word24 gnd 5f
bxw25m gnd xw25m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s0_1)-v(xw25m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw25m)-0.5*v(vdd))/0.05))-v(xw25m)))}
cxw25m xw25m gnd 5f
bxw25 gnd word25 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw25m)-v(word25))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word25)-0.5*v(vdd))/0.05))-v(word25)))}
cxw25 word25 gnd 5f
bxw26m gnd xw26m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s0_2)-v(xw26m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw26m)-0.5*v(vdd))/0.05))-v(xw26m)))}
cxw26m xw26m gnd 5f
bxw26 gnd word26 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw26m)-v(word26))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word26)-0.5*v(vdd))/0.05))-v(word26)))}
cxw26 word26 gnd 5f
bxw27m gnd xw27m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s0_3)-v(xw27m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw27m)-0.5*v(vdd))/0.05))-v(xw27m)))}
cxw27m xw27m gnd 5f
bxw27 gnd word27 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw27m)-v(word27))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word27)-0.5*v(vdd))/0.05))-v(word27)))}
cxw27 word27 gnd 5f
bxw28m gnd xw28m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s0_4)-v(xw28m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw28m)-0.5*v(vdd))/0.05))-v(xw28m)))}
cxw28m xw28m gnd 5f
bxw28 gnd word28 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw28m)-v(word28))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word28)-0.5*v(vdd))/0.05))-v(word28)))}
cxw28 word28 gnd 5f
bxw29m gnd xw29m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s0_5)-v(xw29m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw29m)-0.5*v(vdd))/0.05))-v(xw29m)))}
cxw29m xw29m gnd 5f
bxw29 gnd word29 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw29m)-v(word29))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word29)-0.5*v(vdd))/0.05))-v(word29)))}
cxw29 word29 gnd 5f
bxw30m gnd xw30m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s0_6)-v(xw30m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw30m)-0.5*v(vdd))/0.05))-v(xw30m)))}
cxw30m xw30m gnd 5f
bxw30 gnd word30 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw30m)-v(word30))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word30)-0.5*v(vdd))/0.05))-v(word30)))}
cxw30 word30 gnd 5f
bxw31m gnd xw31m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(s0_7)-v(xw31m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xw31m)-0.5*v(vdd))/0.05))-v(xw31m)))}
cxw31m xw31m gnd 5f
bxw31 gnd word31 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xw31m)-v(word31))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(word31)-0.5*v(vdd))/0.05))-v(word31)))}
cxw31 word31 gnd 5f
bxm3m gnd xm3m i={500u*(0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(sm0)-v(xm3m))+0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(xm3m)-0.5*v(vdd))/0.05))-v(xm3m)))}
cxm3m xm3m gnd 5f
bxm3 gnd mon3 i={500u*(0.5*(1+tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(xm3m)-v(mon3))+0.5*(1-tanh((v(clk312)-0.5*v(vdd))/0.05))*(v(vdd)*0.5*(1+tanh((v(mon3)-0.5*v(vdd))/0.05))-v(mon3)))}
cxm3 mon3 gnd 5f

.ends cmos_demux
