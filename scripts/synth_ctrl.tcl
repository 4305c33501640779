# huia_ctrl mapped onto sg13g2 cells, for scripts/ctrl_spice.py to write as SPICE
yosys -import

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl

file mkdir $out

# synthesis
read_liberty -lib $liberty
read_slang rtl/huia_ctrl.sv
synth -top huia_ctrl -flatten

# mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
check -assert
write_verilog -noattr $out/huia_ctrl.v

