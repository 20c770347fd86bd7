# yosys -c yosys_map.tcl
# env: UPWAVE_DESIGN, UPWAVE_TOP, UPWAVE_LIBERTY, UPWAVE_MAPPED, UPWAVE_STAT
yosys -import
set liberty $::env(UPWAVE_LIBERTY)

# the library's cells as black boxes, so that check knows their pin directions
read_liberty -lib $liberty
read_verilog $::env(UPWAVE_DESIGN)
synth -flatten -top $::env(UPWAVE_TOP)

abc -liberty $liberty
opt_clean
check -assert

stat -liberty $liberty
tee -q -o $::env(UPWAVE_STAT) stat -json -liberty $liberty
write_verilog -noattr $::env(UPWAVE_MAPPED)
puts "@@end"
