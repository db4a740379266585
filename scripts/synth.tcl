yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $root/build
set ::env(TMPDIR) /tmp

# READ
read_liberty -lib $liberty
read_slang $root/rtl/tolsar_logic.sv --top tolsar_logic
hierarchy -check -top tolsar_logic

# MAP
synth -top tolsar_logic -flatten
abc -liberty $liberty
opt_clean -purge

# CHECK
# The netlist writer holds the MOS count. No flop or latch may be left for synthesis to build.
stat -liberty $liberty
check -assert
select -assert-none {t:$_*}

write_verilog -noattr -noexpr $root/build/tolsar_logic.v
