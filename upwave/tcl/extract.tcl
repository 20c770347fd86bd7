# magic -dnull -noconsole -rcfile MAGICRC extract.tcl
# env: UPWAVE_CELL, UPWAVE_LAYOUTS, UPWAVE_OUT

set cell $::env(UPWAVE_CELL)
set out $::env(UPWAVE_OUT)

load $::env(UPWAVE_LAYOUTS)/$cell.mag
select top cell

# keep every coupling capacitor and the device area and perimeter
extract path $out
extract do local
extract do capacitance
extract do coupling
extract do adjust
extract no resistance
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $out -o $out/$cell.spice $cell
quit -noprompt
