# Sequencer synthesis to sky130_fd_sc_hd cells (arguments: the RTL file and the JSON netlist to write)
yosys -import

set rtl [lindex $argv 0]
set netlist [lindex $argv 1]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Kit cells as black boxes
read_liberty -lib $liberty
read_slang $rtl --top sequencer
hierarchy -check -top sequencer

# Map
# Power-management and probe cells stay out, as in the stock flow's list.
set avoid {-dont_use *lpflow* -dont_use *probe*}
synth -top sequencer -flatten
dfflibmap {*}$avoid -liberty $liberty
abc {*}$avoid -liberty $liberty
opt_clean -purge

# Checks
check -assert
select -assert-count 2 t:sky130_fd_sc_hd__dlclkp_1
select -assert-none t:$*
stat -liberty $liberty

write_json $netlist
