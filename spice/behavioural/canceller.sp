* ==============================================================================
* canceller.sp  behavioural aggressor buffer, delay cell and DACs
* ==============================================================================

.subckt agg_buf aggp aggn outp outn vbn vcas vcc gnd
bx gnd x i={tanh((v(aggp)-v(aggn))/0.05)*1m}
rx x gnd 1k
cx x gnd 8f
ep outp gnd value={v(vcc)-0.15+0.15*v(x)}
en outn gnd value={v(vcc)-0.15-0.15*v(x)}
isup vcc gnd 1m
.ends agg_buf

* delay set by the time constant of node x, tuned from vtune
.subckt delay_cell inp inn outp outn vtune vbn vcas vcc gnd
.param wv=5.2u mt=8 rl=1.1u
bx gnd x i={(tanh((v(inp)-v(inn))/0.1)-v(x))*10f/(10p+15p*(v(vtune)-1.0)/0.6)}
cx x gnd 10f
ep outp gnd value={v(vcc)-0.15+0.15*v(x)}
en outn gnd value={v(vcc)-0.15-0.15*v(x)}
isup vcc gnd 0.7m
.ends delay_cell

.subckt delay_dac code6 code5 code4 code3 code2 code1 code0 vtune vbn vcas vcc vdd gnd
ev vtune gnd value={1.0+0.6*((v(code6)>0.6)*64+(v(code5)>0.6)*32+(v(code4)>0.6)*16+(v(code3)>0.6)*8+(v(code2)>0.6)*4+(v(code1)>0.6)*2+(v(code0)>0.6))/127}
isup vcc gnd 0.3m
.ends delay_dac

.subckt weight_dac sign code4 code3 code2 code1 code0 ctlp ctln vbn vcas vcc vdd gnd
.param fs=0.15
ep ctlp gnd value={v(vcc)-0.3+0.5*fs*(1-2*(v(sign)>0.6))*((v(code4)>0.6)*16+(v(code3)>0.6)*8+(v(code2)>0.6)*4+(v(code1)>0.6)*2+(v(code0)>0.6))/31}
en ctln gnd value={v(vcc)-0.3-0.5*fs*(1-2*(v(sign)>0.6))*((v(code4)>0.6)*16+(v(code3)>0.6)*8+(v(code2)>0.6)*4+(v(code1)>0.6)*2+(v(code0)>0.6))/31}
isup vcc gnd 0.2m
.ends weight_dac

.subckt bias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv
+ vcas vcc vdd gnd
rref iref gnd 5.64k
ebfr vbn_front gnd value={0.564}
ebca vbn_canc gnd value={0.564}
ebsu vbn_sum gnd value={0.564}
ebck vbn_clk gnd value={0.564}
ebsl vbn_slice gnd value={0.564}
ebdm vbn_demux gnd value={0.564}
ebcv vbn_conv gnd value={0.564}
ecas vcas gnd value={1.234}
isup vcc gnd 0.45m
.ends bias

.subckt fir_load t0p t0n t1p t1n t2p t2n s0p s0n s1p s1n s2p s2n outp outn vbn vcas vcc gnd
e0p s0p gnd value={v(t0p)-0.9}
e0n s0n gnd value={v(t0n)-0.9}
e1p s1p gnd value={v(t1p)-0.9}
e1n s1n gnd value={v(t1n)-0.9}
e2p s2p gnd value={v(t2p)-0.9}
e2n s2n gnd value={v(t2n)-0.9}
rcm vcc top 27
rlp top outp 30
rln top outn 30
isup vcc gnd 1.8m
.ends fir_load
