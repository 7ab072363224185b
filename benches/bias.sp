bias testbench: group line settling from power-up and the mirror error of every tail kind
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

* Every gate load's drain sits on one node near the tails' drain level,
* ramped with the supplies.
vdrain drain  0       pwl(0 0 1n 0.55)

* ------------------------------------------------------------------------------
* Measured tails
* ------------------------------------------------------------------------------
* Each line carries one measured tail of every kind it feeds, built as in the
* blocks so that its drain sits where theirs does. A tail's reference is its
* number of units times the reference unit's current (iref). A DAC unit's
* reference is the unit current its block is designed for, as a fraction of
* the 100 uA unit: weight DAC 0.025 (2.5 uA), threshold 0.018 (1.8 uA) and
* trim 0.026 (2.6 uA). W/L ratios are not used, because the narrow long units
* miss them by far (the 0.5/4 um unit carries 57 % more at tt). The
* converters' return reference is one 1 um finger, a quarter unit. Each
* cascoded tail runs at the density of the cascodes it stands for, from
* 0.2 mA (tap cells) to 1 mA (agg_buf) in Nx=1.

* cascoded tail of 50 uA fingers under an Nx=1 npn on vcas
.subckt casc_tail vbn vcas vcc gnd fingers=2
xqc   vcc    vcas  emit   gnd  npn13G2 Nx=1
vsense emit  drain 0
xmu   drain  vbn   gnd    gnd  sg13_lv_nmos w={fingers*2u} l=0.5u ng={fingers}
.ends casc_tail

* latch tail under a clock device whose base sits at the L2 high level of a
* follower, as in cml_latch and the comparator's latches
.subckt latch_tail vbn vcas vcc gnd fingers=10 ffingers=5
xqf   vcc    vcc   high   gnd  npn13G2 Nx=1
xqfc  high   vcas  fsink  gnd  npn13G2 Nx=1
xmf   fsink  vbn   gnd    gnd  sg13_lv_nmos w={ffingers*2u} l=0.5u ng={ffingers}
xqk   vcc    high  emit   gnd  npn13G2 Nx=1
vsense emit  drain 0
xmt   drain  vbn   gnd    gnd  sg13_lv_nmos w={fingers*2u} l=0.5u ng={fingers}
.ends latch_tail

* threshold or trim DAC bit under its switch and the comparator's DAC cascode
.subckt slicer_dac vbn vcas vcc vdd gnd w=0.35u l=4u units=64 wswitch=4u
xqc   vcc    vcas  dac    gnd  npn13G2 Nx=1
xsw   dac    vdd   source gnd  sg13_lv_nmos w={wswitch} l=0.13u
vsense source drain 0
xmu   drain  vbn   gnd    gnd  sg13_lv_nmos w={w} l={l} m={units}
.ends slicer_dac

* weight DAC MSB under its switch and cascode, base from the block's divider
.subckt weight_bit vbn vcc vdd gnd
xrtop vcc    nbase gnd    rhigh w=0.5u l=12u
xrbot nbase  gnd   gnd    rhigh w=0.5u l=26u
xqc   vcc    nbase emit   gnd  npn13G2 Nx=1
xsw   emit   vdd   source gnd  sg13_lv_nmos w=1u l=0.13u m=4
vsense source drain 0
xmu   drain  vbn   gnd    gnd  sg13_lv_nmos w=0.5u l=4u m=16
.ends weight_bit

* cml2cmos common-mode return reference under its PMOS diode
.subckt return_ref vbn vdd gnd
xmp   pbias  pbias vdd    vdd  sg13_lv_pmos w=2u l=0.5u
vsense pbias drain 0
xmr   drain  vbn   gnd    gnd  sg13_lv_nmos w=1u l=0.5u
.ends return_ref

* front end, CTLE tails
xcfr  vbn_front vcas vcc 0 casc_tail fingers=16
* canceller, tap cells and agg_buf, and the weight DACs
xcca  vbn_canc  vcas vcc 0 casc_tail fingers=4
xkca  vbn_canc  vcas vcc 0 casc_tail fingers=20
xwca  vbn_canc  vcc  vdd 0 weight_bit
* summation node and victim weight DAC
xcsu  vbn_sum   vcas vcc 0 casc_tail fingers=12
xwsu  vbn_sum   vcc  vdd 0 weight_bit
* clock buffer
xcck  vbn_clk   vcas vcc 0 casc_tail fingers=16
* comparators, DFE and monitor path
xcsl  vbn_slice vcas vcc 0 casc_tail fingers=16
xlsl  vbn_slice vcas vcc 0 latch_tail fingers=20 ffingers=4
xmsl  vbn_slice vcas vcc 0 latch_tail fingers=10 ffingers=4
xhsl  vbn_slice vcas vcc vdd 0 slicer_dac w=0.35u l=4u units=64 wswitch=4u
xrsl  vbn_slice vcas vcc vdd 0 slicer_dac w=0.4u l=3.2u units=32 wswitch=4u
* HBT demultiplexer and dividers
xcdm  vbn_demux vcas vcc 0 casc_tail fingers=5
xldm  vbn_demux vcas vcc 0 latch_tail fingers=10 ffingers=5
* converters
xrcv  vbn_conv  vdd  0 return_ref

* ------------------------------------------------------------------------------
* Gate loads, one group per line
* ------------------------------------------------------------------------------
* Device counts are those of the lane netlist less the measured tails above.
* The delay DACs take their units from a local reference, not from a line.

* front end, 128 um2
xlfr   drain vbn_front 0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=56    ; CTLE tails, 64 units
cwfr   vbn_front 0 50f                                                ; wire estimate

* canceller, about 1050 um2
xlcat  drain vbn_canc  0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=248   ; agg_buf, delay cells, tap VGAs, FIR load, replica, 260 units
xlcaw  drain vbn_canc  0 0 sg13_lv_nmos w=0.5u  l=4u         m=240   ; tap and canceller weight DAC units, 256
cwca   vbn_canc  0 300f                                               ; wire estimate, along the delay line

* summation node and victim weight DAC, 336 um2
xlsut  drain vbn_sum   0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=98    ; summation node tails, 104 units
xlsuw  drain vbn_sum   0 0 sg13_lv_nmos w=0.5u  l=4u         m=48    ; victim weight DAC units, 64
cwsu   vbn_sum   0 100f                                               ; wire estimate

* clock buffer, 88 um2
xlck   drain vbn_clk   0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=36    ; clk_buf tails, 44 units
cwck   vbn_clk   0 50f                                                ; wire estimate

* comparators, DFE and monitor path, about 3000 um2
xlslt  drain vbn_slice 0 0 sg13_lv_nmos w=4u    l=0.5u ng=2  m=133   ; comparator, clock follower and monitor cell tails, 146 units
xlslh  drain vbn_slice 0 0 sg13_lv_nmos w=0.35u l=4u         m=1216  ; threshold DAC units, five comparators, 1280
xlslr  drain vbn_slice 0 0 sg13_lv_nmos w=0.4u  l=3.2u       m=608   ; trim DAC units, five comparators, 640
xlslm  drain vbn_slice 0 0 sg13_lv_nmos w=16u   l=0.5u ng=8  m=2     ; DFE mux tails
xlslf  drain vbn_slice 0 0 sg13_lv_nmos w=8u    l=0.5u ng=4  m=2     ; DFE mux followers, two in the measured latch tails
xlsll  drain vbn_slice 0 0 sg13_lv_nmos w=40u   l=0.5u ng=20        ; DFE decision latches, one measured
xlslq  drain vbn_slice 0 0 sg13_lv_nmos w=14u   l=0.5u ng=7          ; monitor retiming latch
xlslc  drain vbn_slice 0 0 sg13_lv_nmos w=1u    l=0.5u       m=3     ; monitor converter
cwsl   vbn_slice 0 300f                                               ; wire estimate, five comparators and the monitor

* HBT demultiplexer and dividers, 210 um2
xldml  drain vbn_demux 0 0 sg13_lv_nmos w=20u   l=0.5u ng=10 m=5     ; first-stage latches, one measured
xldmk  drain vbn_demux 0 0 sg13_lv_nmos w=14u   l=0.5u ng=7  m=12    ; second-stage latches
xldmd  drain vbn_demux 0 0 sg13_lv_nmos w=16u   l=0.5u ng=8  m=2     ; first divider
xldmf  drain vbn_demux 0 0 sg13_lv_nmos w=10u   l=0.5u ng=5  m=8     ; second divider and divider followers, two measured
cwdm   vbn_demux 0 150f                                               ; wire estimate

* converters, 14 um2
xlcv   drain vbn_conv  0 0 sg13_lv_nmos w=1u    l=0.5u       m=26    ; ten cml2cmos tails and return references, one measured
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
* Tail currents against the reference unit
* ------------------------------------------------------------------------------
* A tail's reference in units of iref is half its number of fingers, and a
* DAC bit's is its number of units times the design fraction above.
let worst_cascoded = 0
let error = 100*(v.xcfr.vsense#branch[last]/(8*unit_ref) - 1)
echo "figure: mirror_cfr_pct = $&error"
if abs(error) > worst_cascoded
  let worst_cascoded = abs(error)
end
let error = 100*(v.xcca.vsense#branch[last]/(2*unit_ref) - 1)
echo "figure: mirror_cca_pct = $&error"
if abs(error) > worst_cascoded
  let worst_cascoded = abs(error)
end
let error = 100*(v.xkca.vsense#branch[last]/(10*unit_ref) - 1)
echo "figure: mirror_kca_pct = $&error"
if abs(error) > worst_cascoded
  let worst_cascoded = abs(error)
end
let error = 100*(v.xcsu.vsense#branch[last]/(6*unit_ref) - 1)
echo "figure: mirror_csu_pct = $&error"
if abs(error) > worst_cascoded
  let worst_cascoded = abs(error)
end
let error = 100*(v.xcck.vsense#branch[last]/(8*unit_ref) - 1)
echo "figure: mirror_cck_pct = $&error"
if abs(error) > worst_cascoded
  let worst_cascoded = abs(error)
end
let error = 100*(v.xcsl.vsense#branch[last]/(8*unit_ref) - 1)
echo "figure: mirror_csl_pct = $&error"
if abs(error) > worst_cascoded
  let worst_cascoded = abs(error)
end
let error = 100*(v.xcdm.vsense#branch[last]/(2.5*unit_ref) - 1)
echo "figure: mirror_cdm_pct = $&error"
if abs(error) > worst_cascoded
  let worst_cascoded = abs(error)
end
echo "figure: mirror_cascoded_pct = $&worst_cascoded"
if worst_cascoded > worst_error
  let worst_error = worst_cascoded
end
let worst_latch = 0
let error = 100*(v.xlsl.vsense#branch[last]/(10*unit_ref) - 1)
echo "figure: mirror_lsl_pct = $&error"
if abs(error) > worst_latch
  let worst_latch = abs(error)
end
let error = 100*(v.xmsl.vsense#branch[last]/(5*unit_ref) - 1)
echo "figure: mirror_msl_pct = $&error"
if abs(error) > worst_latch
  let worst_latch = abs(error)
end
let error = 100*(v.xldm.vsense#branch[last]/(5*unit_ref) - 1)
echo "figure: mirror_ldm_pct = $&error"
if abs(error) > worst_latch
  let worst_latch = abs(error)
end
echo "figure: mirror_latch_pct = $&worst_latch"
if worst_latch > worst_error
  let worst_error = worst_latch
end
let worst_dac = 0
let error = 100*(v.xwca.vsense#branch[last]/(0.4*unit_ref) - 1)
echo "figure: mirror_wca_pct = $&error"
if abs(error) > worst_dac
  let worst_dac = abs(error)
end
let error = 100*(v.xwsu.vsense#branch[last]/(0.4*unit_ref) - 1)
echo "figure: mirror_wsu_pct = $&error"
if abs(error) > worst_dac
  let worst_dac = abs(error)
end
let error = 100*(v.xhsl.vsense#branch[last]/(1.152*unit_ref) - 1)
echo "figure: mirror_hsl_pct = $&error"
if abs(error) > worst_dac
  let worst_dac = abs(error)
end
let error = 100*(v.xrsl.vsense#branch[last]/(0.832*unit_ref) - 1)
echo "figure: mirror_rsl_pct = $&error"
if abs(error) > worst_dac
  let worst_dac = abs(error)
end
echo "figure: mirror_dac_pct = $&worst_dac"
if worst_dac > worst_error
  let worst_error = worst_dac
end
let worst_converter = 0
let error = 100*(v.xrcv.vsense#branch[last]/(0.25*unit_ref) - 1)
echo "figure: mirror_rcv_pct = $&error"
if abs(error) > worst_converter
  let worst_converter = abs(error)
end
echo "figure: mirror_converter_pct = $&worst_converter"
if worst_converter > worst_error
  let worst_error = worst_converter
end
let vcas_mv = 1000*v(vcas)[last]
echo "figure: vcas_mv = $&vcas_mv"

let supply_ma = -1000*vdd#branch[last]
echo "figure: settle_ns = $&worst_settle"
echo "figure: mirror_error_pct = $&worst_error"
echo "figure: ivdd_ma = $&supply_ma"
.endc
.end
