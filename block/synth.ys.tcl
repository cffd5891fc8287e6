# Yosys synthesis of the block against the kit's typical Liberty (run: yosys -c synth.ys.tcl).
# Inputs from the environment: BLOCK_RTL, KIT_LIB, CORAL_LIB, SYNTH_NETLIST.
yosys -import
set kit_lib   $::env(KIT_LIB)
set coral_lib $::env(CORAL_LIB)
# The coral cells stay black boxes: their Liberty gives ports only.
read_liberty -lib $coral_lib
read_liberty -lib $kit_lib
read_verilog -sv $::env(BLOCK_RTL)
hierarchy -check -top counter_ls
synth -top counter_ls -flatten
dfflibmap -liberty $kit_lib -dont_use sg13g2_dfrbp_2
opt -purge
abc -liberty $kit_lib -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
# plain names everywhere: no escaped identifiers for write_cdl, KLayout LVS or netgen
splitnets -ports
splitnets
yosys rename -hide w:count*
yosys rename -enumerate -pattern n_% w:*
yosys rename -enumerate -pattern u_% c:*
opt_clean -purge
check -assert
tee -o $::env(SYNTH_NETLIST).stat stat -liberty $kit_lib
write_verilog -noattr -noexpr -nohex -nodec $::env(SYNTH_NETLIST)
