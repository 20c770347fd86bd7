# opened ring: read the views, close the input slew on the output's, report both trips
foreach library $libraries {
    read_liberty $library
}
read_verilog $verilog
link_design $top
if {$spef ne ""} {
    read_spef $spef
}
if {$sdf ne ""} {
    read_sdf $sdf
}
# seconds and farads in, the first library's units inside
set time_scale [sta::unit_scale time]
set cap_scale [sta::unit_scale capacitance]
set rise_slew [expr {$rise_slew / $time_scale}]
set fall_slew [expr {$fall_slew / $time_scale}]
set settle [expr {$settle / $time_scale}]

foreach {port level} $controls {
    set_case_analysis $level [get_ports $port]
}
foreach {port rise fall} $loads {
    set_load -pin_load -rise [expr {$rise / $cap_scale}] [get_ports $port]
    set_load -pin_load -fall [expr {$fall / $cap_scale}] [get_ports $port]
}

# the slew that the last stage delivers is the input port's, so pass until it stops moving
set passes 0
while {1} {
    set_input_transition -rise $rise_slew [get_ports $input]
    set_input_transition -fall $fall_slew [get_ports $input]
    incr passes
    set next_rise [get_property [get_ports $output] slew_max_rise]
    set next_fall [get_property [get_ports $output] slew_max_fall]
    set moved [expr {max(abs($next_rise - $rise_slew), abs($next_fall - $fall_slew))}]
    set rise_slew $next_rise
    set fall_slew $next_fall
    if {$moved < $settle} {
        break
    }
    if {$passes >= $pass_limit} {
        puts "Error: the input slew moved $moved after $passes passes"
        exit 1
    }
}
set_input_transition -rise $rise_slew [get_ports $input]
set_input_transition -fall $fall_slew [get_ports $input]
puts "@@ passes $passes"
puts "@@ rise_slew [expr {$rise_slew * $time_scale}]"
puts "@@ fall_slew [expr {$fall_slew * $time_scale}]"

report_checks -unconstrained -rise_from [get_ports $input] -to [get_ports $output] -format json -digits 6 -fields {slew capacitance} > $rise_report
report_checks -unconstrained -fall_from [get_ports $input] -to [get_ports $output] -format json -digits 6 -fields {slew capacitance} > $fall_report

# arrivals and slews to the femtosecond, which the JSON report rounds to four digits
foreach edge {rise fall} {
    foreach path_end [find_timing_paths -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output]] {
        puts "@@ ${edge}_trip [[$path_end path] arrival]"
    }
}
foreach name $watched {
    set pin [get_pins $name]
    set values {}
    foreach property {arrival_max_rise arrival_max_fall slew_max_rise slew_max_fall} {
        lappend values [expr {[get_property $pin $property] * $time_scale}]
    }
    puts "@@pin $name [join $values]"
}

if {$spef ne ""} {
    report_parasitic_annotation -report_unannotated
}
if {$sdf ne ""} {
    report_annotated_delay -cell -net
}
puts "@@end"
