yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sequencer
file mkdir $out

# READ
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer --keep-hierarchy
hierarchy -check -top sequencer

# MAP
# The core keeps its own module, because it sits on the switched rail.
synth -top sequencer
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
autoname

# REPORT AND WRITE
check -assert
stat -liberty $liberty
write_verilog -noattr $out/sequencer_syn.v
write_json $out/sequencer_syn.json
