yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $root/build
set ::env(TMPDIR) /tmp

# READ
read_liberty -lib $liberty
read_slang $root/rtl/tolsar_logic.sv --top tolsar_logic --keep-hierarchy
hierarchy -check -top tolsar_logic

# FLOPS
# The flop module has the ports of sg13g2_dfrbp_1, so its instances are retyped in place.
chtype -set sg13g2_dfrbp_1 t:tolsar_logic_flop*
hierarchy -top tolsar_logic

# MAP
synth -top tolsar_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# CHECK
# The logic's transistors dominate every whole-converter run, so the cell count is held.
stat -liberty $liberty
check -assert
select -assert-max 59 t:sg13g2_*

write_verilog -noattr -noexpr $root/build/tolsar_logic.v
