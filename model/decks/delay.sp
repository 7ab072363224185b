model extraction: alignment delay line against code
* ==============================================================================
* delay.sp  aggressor buffer and delay line on a 5 GHz pattern
* ==============================================================================
.include $ROOT/spice/levels/delay_line.sp
* KLU met a singular matrix in this deck's operating point at the slow corner
* and failed it at the fast one, so the default solver runs here.
.options noinit
.include $ROOT/model/decks/supplies.sp

$SOURCE
ragsp agsp aggp 50
ragsn agsn aggn 50
vc_c0 c0 0 0
vc_c1 c1 0 0
vc_c2 c2 0 0
vc_c3 c3 0 0
vc_c4 c4 0 0
vc_c5 c5 0 0
vc_c6 c6 0 0
xline aggp aggn t0p t0n t1p t1n t2p t2n c6 c5 c4 c3 c2 c1 c0 vbn_canc vcas vcc vdd 0 delay_line

* tap followers and tap VGA input as each tap's load
.subckt tap_load inp inn vbn vcas vcc gnd
xqfp vcc  inp  efp  gnd npn13G2 Nx=1                    ; tap VGA input follower
xqfn vcc  inn  efn  gnd npn13G2 Nx=1
xqcp efp  vcas cfp  gnd npn13G2 Nx=1
xqcn efn  vcas cfn  gnd npn13G2 Nx=1
xmfp cfp  vbn  gnd  gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5  ; follower tail as in the FIR
xmfn cfn  vbn  gnd  gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=5
xqlp colp efp  ep   gnd npn13G2 Nx=2                    ; degenerated lower pair of the tap VGA
xqln coln efn  en   gnd npn13G2 Nx=2
xrep ep   tail gnd  rppd w=1u l=2u                      ; VGA degeneration
xren en   tail gnd  rppd w=1u l=2u
xmtl tail vbn  gnd  gnd sg13_lv_nmos w=4u l=0.5u ng=2 m=10 ; VGA tail
xrcp vcc  colp gnd  rppd w=1u l=3.6u                    ; stands in for the quad's drop
xrcn vcc  coln gnd  rppd w=1u l=3.6u
.ends tap_load
xload0 t0p t0n vbn_canc vcas vcc 0 tap_load
xload1 t1p t1n vbn_canc vcas vcc 0 tap_load
xload2 t2p t2n vbn_canc vcas vcc 0 tap_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(agsp) v(agsn)
$SWEEP
rusage all
echo "record: done 1"
.endc
.end
