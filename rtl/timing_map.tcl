# ==============================================================================
# timing_map.tcl  vx_ctrl mapped to the slow standard cells
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set out     build/timing

read_liberty -lib $liberty
read_slang rtl/vx_canceller_pkg.sv rtl/vx_multiply.sv rtl/vx_gearbox.sv rtl/vx_prbs.sv rtl/vx_offset_cal.sv rtl/vx_regs.sv \
  rtl/vx_seq.sv rtl/vx_phase_sweep.sv rtl/vx_lag_search.sv rtl/vx_tap_solver.sv rtl/vx_delay_search.sv \
  rtl/vx_canceller_train.sv rtl/vx_ctrl.sv --top vx_ctrl
hierarchy -check -top vx_ctrl
# Carry chains as Kogge-Stone trees, as a timing-driven flow would choose.
synth -top vx_ctrl -flatten -run begin:fine
techmap -map +/techmap.v -map +/choices/kogge-stone.v
synth -top vx_ctrl -run fine: -noabc
select -assert-none {t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_* t:$sr t:$_SR_*}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
# abc aims at 4.5 ns, well inside the derated period of 6.08 ns, because the
# buffer trees added after it take their own delay, and it sizes its gates,
# because no placement follows to repair them.

set abc_script "+strash;&get -n;&fraig -x;&put;scorr;dc2;dretime;strash;&get -n;&dch -f;&nf -D 4500;&put;buffer -p -N 16 -G 1000;topo;upsize -D 4500;dnsize -D 4500;stime -p"

dfflibmap -liberty $liberty
abc -liberty $liberty -D 4500 -script $abc_script
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
autoname
check -assert

tee -o $out/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/vx_ctrl.v
