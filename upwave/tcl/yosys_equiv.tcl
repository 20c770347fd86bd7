# yosys -c yosys_equiv.tcl
# env: UPWAVE_DESIGN, UPWAVE_TOP, UPWAVE_CELLS, UPWAVE_MAPPED
yosys -import
set top $::env(UPWAVE_TOP)

# gold: the source design
read_verilog $::env(UPWAVE_DESIGN)
prep -flatten -top $top
design -stash gold

# gate: the mapped netlist with each cell's own Verilog, read without USE_POWER_PINS; the
# polarity paths (+=>, -=>) of a specify block parse only with -specify, and the timing cells it
# makes carry no logic, so they go before flattening
read_verilog -specify $::env(UPWAVE_CELLS)
delete {t:$specify2} {t:$specify3} {t:$specrule}
read_verilog $::env(UPWAVE_MAPPED)
prep -flatten -top $top
select -assert-none {t:*} {t:$*} %d
design -stash gate

design -copy-from gold -as gold $top
design -copy-from gate -as gate $top
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
equiv_status -assert
puts "@@end"
