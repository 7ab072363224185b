* ==============================================================================
* delay_cell.sp  varactor-tuned HBT CML delay stage
* ==============================================================================
.subckt delay_cell inp inn outp outn vtune vbn vcas vcc gnd
.param wv=2.5u mt=4 rl=1.1u

* The defaults size the tuned data-line cell. The line's last cell and the
* monitor clock cells pass their own tail and varactor, and the monitor cells
* their own load.

* loads
xrlp vcc outp gnd rppd w=1u l={rl}                             ; 356 Ohm, 0.14 V swing at 0.4 mA
xrln vcc outn gnd rppd w=1u l={rl}

* tuning varactors
* Gate on the output, source, drain and well on vtune. The device moves from
* depletion into accumulation as vtune drops from 0.35 to 1.15 V below vcc, so
* the load capacitance, not the resistance, is tuned. Swing and gain then stay
* fixed, and the fast end of the range still limits cleanly. Gate to well never
* exceeds the vcc-to-vtune drop, which the DAC keeps under 1.25 V.
* As and ad are left at 0 so the kit model computes them from w and ng.
xmvp vtune outp vtune vtune sg13_lv_pmos w={wv} l=1u ng=2     ; 8 to 29 fF, 1 um gate for a Cmax/Cmin of 4
xmvn vtune outn vtune vtune sg13_lv_pmos w={wv} l=1u ng=2

* switching pair
xq1 outn inp tail gnd npn13G2 Nx=1                            ; smallest device, least load on the stage before
xq2 outp inn tail gnd npn13G2 Nx=1

* cascoded tail
xqc tail vcas cas gnd npn13G2 Nx=1                             ; holds the NMOS drain near 0.37 V
xmt cas vbn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 m={mt}      ; 4 unit tails

.ends delay_cell
