* ==============================================================================
* div2.sp  master-slave CML divide-by-two, quadrature L2 outputs
* ==============================================================================
.subckt div2 ckp ckn qip qin qqp qqn sp sn vbn vcas vcc gnd
.param itail=0.4m
.param ifollow=0.3m
.param swing=0.28
* MOS junction areas are left to the kit model (as/ad = 0). The divider has no
* reset, so it starts in either state.
.param rload={swing/itail}
.param lload={(rload-35)/130*1u}
.param fingers={floor(itail/50u+0.5)}
.param ffingers={floor(ifollow/50u+0.5)}

* master, transparent while ck high
xrmp vcc mp gnd rppd w=2u l={lload}                     ; L1, 0.28 V swing at tt
xrmn vcc mn gnd rppd w=2u l={lload}
xqm1 mn sn mtd gnd npn13G2 Nx=1                          ; slave output taken inverted
xqm2 mp sp mtd gnd npn13G2 Nx=1
xqm3 mn mp mth gnd npn13G2 Nx=1
xqm4 mp mn mth gnd npn13G2 Nx=1
xqm5 mtd ckp mtail gnd npn13G2 Nx=1
xqm6 mth ckn mtail gnd npn13G2 Nx=1
xmmt mtail vbn gnd gnd sg13_lv_nmos w={fingers*2u} l=0.5u ng={fingers}

* slave, transparent while ck low
xrsp vcc sp gnd rppd w=2u l={lload}
xrsn vcc sn gnd rppd w=2u l={lload}
xqs1 sn mp std gnd npn13G2 Nx=1
xqs2 sp mn std gnd npn13G2 Nx=1
xqs3 sn sp sth gnd npn13G2 Nx=1
xqs4 sp sn sth gnd npn13G2 Nx=1
xqs5 std ckn stail gnd npn13G2 Nx=1
xqs6 sth ckp stail gnd npn13G2 Nx=1
xmst stail vbn gnd gnd sg13_lv_nmos w={fingers*2u} l=0.5u ng={fingers}

* L1 copy of Q
* The slave's own nodes are brought out as an L1 copy of the Q output, so a
* CML-to-CMOS converter can take the divided clock at the level its input
* follower expects. An L2 input would leave its pair gates near 0.4 V.

* output followers
* I follows the master and changes after a rising ck edge, Q follows the
* slave and changes half an input period later.
xqfip vcc mp qip gnd npn13G2 Nx=1                        ; L2 clock drive for a row of latches
xqfin vcc mn qin gnd npn13G2 Nx=1
xqfqp vcc sp qqp gnd npn13G2 Nx=1
xqfqn vcc sn qqn gnd npn13G2 Nx=1
xqc1 qip vcas x1 gnd npn13G2 Nx=1                         ; shields the NMOS from the 1.45 V emitter
xqc2 qin vcas x2 gnd npn13G2 Nx=1
xqc3 qqp vcas x3 gnd npn13G2 Nx=1
xqc4 qqn vcas x4 gnd npn13G2 Nx=1
xmf1 x1 vbn gnd gnd sg13_lv_nmos w={ffingers*2u} l=0.5u ng={ffingers} ; follower sink
xmf2 x2 vbn gnd gnd sg13_lv_nmos w={ffingers*2u} l=0.5u ng={ffingers}
xmf3 x3 vbn gnd gnd sg13_lv_nmos w={ffingers*2u} l=0.5u ng={ffingers}
xmf4 x4 vbn gnd gnd sg13_lv_nmos w={ffingers*2u} l=0.5u ng={ffingers}

* wiring
cw_mp mp gnd 5f                                           ; wire estimate, master to slave and follower
cw_mn mn gnd 5f                                           ; wire estimate, master to slave and follower
cw_sp sp gnd 5f                                           ; wire estimate, slave to master and follower
cw_sn sn gnd 5f                                           ; wire estimate, slave to master and follower
.ends div2
