# closed ring: read every view and time what OpenSTA can, for its warnings and annotation
foreach library $libraries {
    read_liberty $library
}
read_verilog $verilog
link_design $top
read_spef $spef
read_sdf $sdf
foreach {port level} $controls {
    set_case_analysis $level [get_ports $port]
}
report_checks -unconstrained -format end
report_parasitic_annotation -report_unannotated
report_annotated_delay -cell -net
puts "@@end"
