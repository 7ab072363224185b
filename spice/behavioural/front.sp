* ==============================================================================
* front.sp  behavioural pad, termination, CTLE, VGA and summation node
* ==============================================================================
* Stand-ins with the ports and levels of the transistor blocks, used to close
* the lane before each block is swapped for its transistor version. Each one
* draws its planned supply current from vcc.

.subckt pad_esd pad core vcc gnd
cpad pad gnd 200f
rser pad core 1
.ends pad_esd

.subckt rx_term inp inn vcc gnd
rp inp ct 50
rn inn ct 50
cct ct gnd 10p
ect cref gnd vcc gnd 1
vshift cref cbias -0.25
rct ct cbias 4k
.ends rx_term

.subckt ctle inp inn outp outn peak1 peak0 vbn vcas vcc vdd gnd
.param scale=1
* high-pass shelf: Ra to ground, Rb across C from the input copy
ein v1 gnd value={v(inp)-v(inn)}
b2 v1 n1 i={(v(v1)-v(n1))/(1000*(1.0+0.4*(v(peak0)>0.6)+1.1*(v(peak1)>0.6)))}
c1 v1 n1 32f
ra n1 gnd 1k
* DC gain back to one, second pole near 10 GHz
e2 n3 gnd value={v(n1)*(2.0+0.4*(v(peak0)>0.6)+1.1*(v(peak1)>0.6))}
r3 n3 n4 100
c3 n4 gnd 0.16p
ep outp gnd value={v(vcc)-0.25+0.5*v(n4)}
en outn gnd value={v(vcc)-0.25-0.5*v(n4)}
isup vcc gnd {6m/scale}
.ends ctle

.subckt vga inp inn ctlp ctln iop ion vbn vcas vcc gnd
bp iop gnd i={1.5m+1.5m*tanh((v(inp)-v(inn))/0.45)*tanh((v(ctlp)-v(ctln))/0.05)}
bn ion gnd i={1.5m-1.5m*tanh((v(inp)-v(inn))/0.45)*tanh((v(ctlp)-v(ctln))/0.05)}
.ends vga

.subckt sumnode vip vin cip cin vctlp vctln cctlp cctln outp outn vbn vcas vcc gnd
* followers
efv1 vfp gnd value={v(vip)-0.9}
efv2 vfn gnd value={v(vin)-0.9}
efc1 cfp gnd value={v(cip)-0.9}
efc2 cfn gnd value={v(cin)-0.9}
* victim and canceller cells on one load
xv vfp vfn vctlp vctln ln lp vbn vcas vcc gnd vga
xc cfp cfn cctlp cctln ln lp vbn vcas vcc gnd vga
rlp vcc lp 150
rln vcc ln 150
clp lp gnd 120f
cln ln gnd 120f
* output followers
eop outp gnd value={v(lp)-0.9}
eon outn gnd value={v(ln)-0.9}
isup vcc gnd 6m
.ends sumnode
