model extraction: comparator preamp gain, DAC units and mismatch sensitivities
* ==============================================================================
* comparator.sp  copy of the comparator preamp at DC
* ==============================================================================
.options noinit

* Newton's operating point fell into NaN in the HBT self-heating at tt and
* 100 C with vcas one Vbe above a unit Vgs, so it starts near the bias levels.
.nodeset v(vcas)=1.4 v(vbn_slice)=0.55
.include $ROOT/model/decks/supplies.sp

vcm cm 0 {vcc-1.05}
vin inp cm 0
rinn cm inn 1
vlp vcc lp 0
vln vcc ln 0
xrlp lp pre_p 0 rppd w=1u l=0.85u                 ; preamp load
xrln ln pre_n 0 rppd w=1u l=0.85u
xqcp pre_p vcc cas_p 0 npn13G2 Nx=1                ; preamp cascode
xqcn pre_n vcc cas_n 0 npn13G2 Nx=1
xqip cas_n inp emit_p 0 npn13G2 Nx=1               ; input pair
xqin cas_p inn emit_n 0 npn13G2 Nx=1
xrdeg emit_p emit_n 0 rppd w=1u l=3.55u            ; degeneration
xmtp emit_p vbn_slice 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=4   ; tail
xmtn emit_n vbn_slice 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=4
iinj emit_p 0 0

* one tail alone with its gate moved, and one unit of each DAC
vgt vbn_slice gt 0
vdt dt 0 {vcc-1.9}
xmgt dt gt 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=4     ; copy of one tail
vdth dth 0 {vcc-1.7}
xith dth vbn_slice 0 0 sg13_lv_nmos w=0.35u l=4u m=1 ; threshold unit
vdtr dtr 0 {vcc-1.7}
xitr dtr vbn_slice 0 0 sg13_lv_nmos w=0.4u l=3.2u m=1 ; trim unit

.control
set num_threads=1
option numdgt=10
dc vin -2m 2m 1m
let idiff = i(vlp) - i(vln)
let gm = (idiff[4] - idiff[0])/4m
let tail = -i(vdt)[2]
echo "record: preamp_gm $&gm"
echo "record: tail_a $&tail"
op
let ithr = -i(vdth)
let itrim = -i(vdtr)
echo "record: threshold_unit_a $&ithr"
echo "record: trim_unit_a $&itrim"
dc iinj 0 1u 1u
let idiff = i(vlp) - i(vln)
let injected = idiff[1] - idiff[0]
echo "record: injected_a $&injected"
dc vgt -2m 2m 1m
let slope = abs((i(vdt)[4] - i(vdt)[0])/4m/i(vdt)[2])
echo "record: tail_gm_over_id $&slope"
echo "record: done 1"
.endc
.end
