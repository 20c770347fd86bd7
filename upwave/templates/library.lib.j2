library ("{{ name }}") {
    technology ("cmos");
    delay_model : "{{ attributes.delay_model }}";
    time_unit : "{{ attributes.time_unit }}";
    voltage_unit : "{{ attributes.voltage_unit }}";
    current_unit : "{{ attributes.current_unit }}";
    leakage_power_unit : "{{ attributes.leakage_power_unit }}";
    pulling_resistance_unit : "{{ attributes.pulling_resistance_unit }}";
    capacitive_load_unit ({{ cap_unit[0] }}, "{{ cap_unit[1] }}");
    default_max_transition : {{ attributes.default_max_transition }};
    input_threshold_pct_rise : {{ attributes.input_threshold_pct_rise }};
    input_threshold_pct_fall : {{ attributes.input_threshold_pct_fall }};
    output_threshold_pct_rise : {{ attributes.output_threshold_pct_rise }};
    output_threshold_pct_fall : {{ attributes.output_threshold_pct_fall }};
    slew_lower_threshold_pct_rise : {{ attributes.slew_lower_threshold_pct_rise }};
    slew_lower_threshold_pct_fall : {{ attributes.slew_lower_threshold_pct_fall }};
    slew_upper_threshold_pct_rise : {{ attributes.slew_upper_threshold_pct_rise }};
    slew_upper_threshold_pct_fall : {{ attributes.slew_upper_threshold_pct_fall }};
    slew_derate_from_library : {{ attributes.slew_derate_from_library }};
    nom_process : {{ attributes.nom_process }};
    nom_temperature : {{ attributes.nom_temperature }};
    nom_voltage : {{ attributes.nom_voltage }};
    operating_conditions ("{{ conditions.name }}") {
        voltage : {{ conditions.voltage }};
        process : {{ conditions.process }};
        temperature : {{ conditions.temperature }};
        tree_type : "{{ conditions.tree_type }}";
    }
    default_operating_conditions : "{{ attributes.default_operating_conditions }}";
{% for supply, volts in voltage_map %}
    voltage_map ("{{ supply }}", {{ volts }});
{% endfor %}
{% for template in templates %}
    {{ template.group }} ("{{ template.name }}") {
        variable_1 : {{ template.variable_1 }};
        variable_2 : {{ template.variable_2 }};
        index_1 ("{{ template.index_1 }}");
        index_2 ("{{ template.index_2 }}");
    }
{% endfor %}
{% for waveform in waveforms %}
    normalized_driver_waveform ("{{ waveform.template }}") {
        driver_waveform_name : "{{ waveform.name }}";
        index_1 ("{{ waveform.index_1 }}");
        index_2 ("{{ waveform.index_2 }}");
        values ({{ waveform.data }});
    }
{% endfor %}
{% for cell in cells %}

    cell ("{{ cell.name }}") {
        area : {{ cell.area }};
{% if cell.always_on %}
        always_on : true;
{% endif %}
{% if cell.isolation %}
        is_isolation_cell : true;
{% endif %}
        cell_leakage_power : {{ cell.cell_leakage }};
{% for leakage in cell.leakage %}
        leakage_power () {
            related_pg_pin : "{{ leakage.pg_pin }}";
            when : "{{ leakage.when }}";
            value : {{ leakage.value }};
        }
{% endfor %}
{% for pg in cell.pg_pins %}
        pg_pin ("{{ pg.name }}") {
            pg_type : "{{ pg.type }}";
            voltage_name : "{{ pg.name }}";
        }
{% endfor %}
{% for pin in cell.pins %}
        pin ("{{ pin.name }}") {
            direction : "{{ pin.direction }}";
            related_power_pin : "{{ pin.power }}";
            related_ground_pin : "{{ pin.ground }}";
{% if pin.direction == "input" %}
            capacitance : {{ pin.capacitance }};
            rise_capacitance : {{ pin.rise_capacitance }};
            fall_capacitance : {{ pin.fall_capacitance }};
            driver_waveform_rise : "{{ pin.waveform_rise }}";
            driver_waveform_fall : "{{ pin.waveform_fall }}";
{% if pin.isolation %}
            {{ pin.isolation }} : true;
{% endif %}
{% else %}
            function : "{{ pin.function }}";
            power_down_function : "{{ pin.power_down }}";
            max_capacitance : {{ pin.max_capacitance }};
{% for timing in pin.timings %}
            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_sense : "{{ timing.sense }}";
                timing_type : "{{ timing.type }}";
{% if timing.when %}
                when : "{{ timing.when }}";
{% endif %}
{% for table in timing.tables %}
                {{ table.name }} ("{{ table.template }}") {
                    index_1 ("{{ table.index_1 }}");
                    index_2 ("{{ table.index_2 }}");
                    values ({{ table.data }});
                }
{% endfor %}
            }
{% endfor %}
{% for group in pin.powers %}
            internal_power () {
                related_pin : "{{ group.related_pin }}";
                related_pg_pin : "{{ group.pg_pin }}";
{% if group.when %}
                when : "{{ group.when }}";
{% endif %}
{% for table in group.tables %}
                {{ table.name }} ("{{ table.template }}") {
                    index_1 ("{{ table.index_1 }}");
                    index_2 ("{{ table.index_2 }}");
                    values ({{ table.data }});
                }
{% endfor %}
            }
{% endfor %}
{% endif %}
        }
{% endfor %}
    }
{% endfor %}
}
