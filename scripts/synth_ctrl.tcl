# Maps huia_ctrl onto sg13g2 cells and writes it as SPICE for the whole-chain benches.
# Run as: yosys -c scripts/synth_ctrl.tcl (from the project root, with PDK_ROOT set)
yosys -import

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl

file mkdir $out
read_liberty -lib $liberty
read_slang rtl/huia_ctrl.sv
synth -top huia_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
check -assert
write_verilog -noattr $out/huia_ctrl.v

