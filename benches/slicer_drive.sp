* ==============================================================================
* slicer_drive.sp  summation node copy that drives the slicer benches
* ==============================================================================

.subckt slicer_drive datap datan outp outn vbn_sum vbn_canc vcas vcc vdd gnd

* ------------------------------------------------------------------------------
* Data into the summing loads
* ------------------------------------------------------------------------------
* The bench's differential data voltage enters the loads as a differential
* current, scaled by a copy of one load resistor held at the load's own drop,
* so that it runs at the load's current and temperature. The slicer pins then
* carry the data within the follower's gain, at the summation node's level.
xrscale vcc     scale   gnd  rppd w=4u l=2.8u                  ; copy of the summing load
vscale  scale   scale_e 0
escale  scale_e gnd     sump gnd 1
bdatap  gnd     sump    i = 0.5*v(datap,datan)*i(vscale)/(v(vcc)-v(scale))
bdatan  gnd     sumn    i = -0.5*v(datap,datan)*i(vscale)/(v(vcc)-v(scale))

* ------------------------------------------------------------------------------
* Idle inputs and weight controls
* ------------------------------------------------------------------------------
* The CTLE and replica outputs stand at their idle level behind about their
* own output resistance. Both weight DACs sit at code 0. The summed quad
* current, and with it the load's common level, is the same at every code.
vidle   idle  gnd  {vcc-0.25}
rctp    idle  vip  77
rctn    idle  vin  77
rcap    idle  cip  77
rcan    idle  cin  77
xvw     gnd gnd gnd gnd gnd gnd vctlp vctln vbn_sum vcas vcc vdd gnd weight_dac
xwu     gnd gnd gnd gnd gnd gnd cctlp cctln vbn_canc vcas vcc vdd gnd weight_dac

* ------------------------------------------------------------------------------
* Summation node
* ------------------------------------------------------------------------------
* sumnode_copy is the cell of the bench's own netlist with its summing loads
* brought out as ports. benches/slicer_level.py writes it beside the netlist.
xsum    vip vin cip cin vctlp vctln cctlp cctln outp outn sump sumn vbn_sum vcas vcc gnd sumnode_copy

* lane level
* The cell itself, from the same netlist, at the same idle inputs and codes,
* with its own input resistors so that its base currents do not move the copy.
rltp    idle  lvip 77
rltn    idle  lvin 77
rlap    idle  lcip 77
rlan    idle  lcin 77
xlane   lvip lvin lcip lcin vctlp vctln cctlp cctln lanep lanen vbn_sum vcas vcc gnd sumnode

.ends slicer_drive
