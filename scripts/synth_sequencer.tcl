# Sequencer synthesis

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
file mkdir $out
set ::env(TMPDIR) /tmp

# Read the kit cells as black boxes, then the RTL
puts "synth_sequencer: reading rtl/sequencer.sv"
yosys read_liberty -lib $liberty
# read_slang puts the CLK port first, which breaks the subckt port order
yosys read_verilog -sv rtl/sequencer.sv
yosys hierarchy -check -top sequencer

# Map to sg13g2_stdcell
puts "synth_sequencer: mapping to [file tail $liberty]"
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys opt -purge
yosys abc -liberty $liberty
yosys opt_clean -purge

# Tie constants and split ports that share a net
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert
yosys tee -o /dev/stdout stat -liberty $liberty

# Write the gate netlist
yosys write_verilog -noattr -noexpr $out/sequencer_synth.v
yosys write_json $out/sequencer_synth.json
puts "synth_sequencer: wrote $out/sequencer_synth.v and $out/sequencer_synth.json"
