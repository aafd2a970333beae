# Sequencer synthesis to the SG13G2 standard cells
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set rtl $root/rtl/sequencer.sv
set out $root/build/cells
if {[info exists ::env(SEQUENCER_RTL)]} { set rtl $::env(SEQUENCER_RTL) }
if {[info exists ::env(SEQUENCER_BUILD)]} { set out $::env(SEQUENCER_BUILD) }
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set ::env(TMPDIR) /tmp
file mkdir $out

# read
read_liberty -lib $liberty
read_slang --top sequencer $rtl
hierarchy -check -top sequencer

# map
synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# checks
select -assert-none t:\$*
select -assert-none t:sg13g2_lgcp_1 t:sg13g2_slgcp_1
check -assert -noinit
stat -liberty $liberty

# write
write_json $out/sequencer_cells.json
write_verilog -noattr -noexpr -nohex -nodec $out/sequencer_cells.v
