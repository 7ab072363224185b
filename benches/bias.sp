bias testbench: group line settling from power-up and unit tail mirror error
* ==============================================================================
* bias.sp  bias block powered up into the lane's gate loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and reference, ramped together in 1 ns
* ------------------------------------------------------------------------------
vcc    vcc    0       pwl(0 0 1n {vcc})
vdd    vdd    0       pwl(0 0 1n {vdd})
iiref  vcc    iref    pwl(0 0 1n 100u)
riref  vcc    iref    1meg
viref  iref   iref_in 0

xbias iref_in vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn_conv
+ vcas vcc vdd 0 bias

* Every load drain sits on one node near the cascode emitter level, ramped with
* the supplies.
vdrain drain  0       pwl(0 0 1n 0.5)

* ------------------------------------------------------------------------------
* Measured unit tails
* ------------------------------------------------------------------------------
* One unit tail on each line runs under an npn cascode at vcas as in the
* blocks, so its Vds matches the tails it stands for.
.subckt unit_tail vbn vcas vcc gnd
xmu   drain  vbn   gnd    gnd  sg13_lv_nmos w=4u l=0.5u ng=2   ; the unit every tail is built from
vsense emit  drain 0
xqc   vcc    vcas  emit   gnd  npn13G2 Nx=1                    ; as the tail cascodes, 100 uA
.ends unit_tail

xufr  vbn_front vcas vcc 0 unit_tail
xuca  vbn_canc  vcas vcc 0 unit_tail
xusu  vbn_sum   vcas vcc 0 unit_tail
xuck  vbn_clk   vcas vcc 0 unit_tail
xusl  vbn_slice vcas vcc 0 unit_tail
xudm  vbn_demux vcas vcc 0 unit_tail
xucv  vbn_conv  vcas vcc 0 unit_tail

* ------------------------------------------------------------------------------
* Gate loads, one group per line
* ------------------------------------------------------------------------------
* Device counts are those of the lane netlist. The measured unit stands in for
* one tail where the group has unit tails.

* front end, 128 um2
xlfr   drain vbn_front 0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=63    ; CTLE tails, 64 units
cwfr   vbn_front 0 50f                                                ; wire estimate

* canceller, 1261 um2
xlcat  drain vbn_canc  0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=259   ; agg_buf, delay cells, tap VGAs, FIR load, replica, 260 units
xlcaw  drain vbn_canc  0 0 sg13_lv_nmos w=0.5u  l=4u         m=256   ; tap and canceller weight DAC units
xlcad  drain vbn_canc  0 0 sg13_lv_nmos w=0.6u  l=2.7u        m=127   ; delay DAC units
cwca   vbn_canc  0 300f                                               ; wire estimate, along the delay line

* summation node and victim weight DAC, 336 um2
xlsut  drain vbn_sum   0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=103   ; summation node tails, 104 units
xlsuw  drain vbn_sum   0 0 sg13_lv_nmos w=0.5u  l=4u         m=64    ; victim weight DAC units
cwsu   vbn_sum   0 100f                                               ; wire estimate

* clock buffer, 88 um2
xlck   drain vbn_clk   0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=43    ; clk_buf tails, 44 units
cwck   vbn_clk   0 50f                                                ; wire estimate

* comparators, DFE and monitor path, 3213 um2
xlslt  drain vbn_slice 0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=145   ; comparator, clock follower and monitor cell tails, 146 units
xlslh  drain vbn_slice 0 0 sg13_lv_nmos w=0.35u l=4u         m=1280  ; threshold DAC units, five comparators
xlslr  drain vbn_slice 0 0 sg13_lv_nmos w=0.4u  l=3.2u       m=640   ; trim DAC units, five comparators
xlsld  drain vbn_slice 0 0 sg13_lv_nmos w=0.6u  l=2.7u        m=127   ; monitor delay DAC units
xlslm  drain vbn_slice 0 0 sg13_lv_nmos w=16u   l=0.5u ng=8  m=2     ; DFE mux tails
xlslf  drain vbn_slice 0 0 sg13_lv_nmos w=8u    l=0.5u ng=4  m=4     ; DFE mux followers
xlsll  drain vbn_slice 0 0 sg13_lv_nmos w=40u   l=0.5u ng=20 m=2     ; DFE decision latches
xlslq  drain vbn_slice 0 0 sg13_lv_nmos w=14u   l=0.5u ng=7          ; monitor retiming latch
xlslc  drain vbn_slice 0 0 sg13_lv_nmos w=1u    l=0.5u       m=3     ; monitor converter
cwsl   vbn_slice 0 300f                                               ; wire estimate, five comparators and the monitor

* HBT demultiplexer and dividers, 210 um2
xldml  drain vbn_demux 0 0 sg13_lv_nmos w=20u   l=0.5u ng=10 m=6     ; first-stage latches
xldmk  drain vbn_demux 0 0 sg13_lv_nmos w=14u   l=0.5u ng=7  m=12    ; second-stage latches
xldmd  drain vbn_demux 0 0 sg13_lv_nmos w=16u   l=0.5u ng=8  m=2     ; first divider
xldmf  drain vbn_demux 0 0 sg13_lv_nmos w=10u   l=0.5u ng=5  m=10    ; second divider and divider followers
cwdm   vbn_demux 0 150f                                               ; wire estimate

* converters, 14 um2
xlcv   drain vbn_conv  0 0 sg13_lv_nmos w=1u    l=0.5u       m=27    ; ten cml2cmos tails and return references
cwcv   vbn_conv  0 100f                                               ; wire estimate, across the ten converters

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Power-up
* ------------------------------------------------------------------------------
* The step is held to 20 ps so that the 1 % crossing is resolved well inside
* the 10 ns budget.
tran 10p 100n 0 20p

* ------------------------------------------------------------------------------
* Settling of each line
* ------------------------------------------------------------------------------
* The final value is the one at 100 ns. A line is settled after the last
* sample that lies more than 1 % away from it.
let worst_settle = 0
let worst_error = 0
let last = length(time) - 1
let unit_ref = viref#branch[last]

foreach group front canc sum clk slice demux conv
  let line = v(vbn_{$group})
  let final = line[last]
  let late = abs(line - final) gt 0.01*final
  let settle = vecmax(late*time)*1e9
  let final_mv = 1000*final
  echo "figure: settle_{$group}_ns = $&settle"
  echo "figure: vbn_{$group}_mv = $&final_mv"
  if settle > worst_settle
    let worst_settle = settle
  end
end

* ------------------------------------------------------------------------------
* Unit tail current against the reference unit
* ------------------------------------------------------------------------------
foreach unit xufr xuca xusu xuck xusl xudm xucv
  let tail = v.{$unit}.vsense#branch[last]
  let error = 100*abs(tail/unit_ref - 1)
  if error > worst_error
    let worst_error = error
  end
end

let supply_ma = -1000*vdd#branch[last]
echo "figure: settle_ns = $&worst_settle"
echo "figure: mirror_error_pct = $&worst_error"
echo "figure: ivdd_ma = $&supply_ma"
.endc
.end
