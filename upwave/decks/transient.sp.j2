* {{ title }}
{{ models }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.options {{ options }}

* supplies
{% for supply in supplies %}
v{{ supply.node }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}
vdrv drv 0 {{ vdd }}
vhi hi 0 {{ vdd }}

{% for copy in copies %}
* circuit {{ copy.id }}: {{ copy.note }}
vs{{ copy.id }} s{{ copy.id }} 0 pwl(0 0 1 0)
{% if copy.driver == "stage" %}
xd1_{{ copy.id }} {{ copy.stage_nodes[0] }} {{ copy.driver_cell }}
xd2_{{ copy.id }} {{ copy.stage_nodes[1] }} {{ copy.driver_cell }}
cs{{ copy.id }} p{{ copy.id }} 0 {{ "%.6g"|format(copy.value) }}
{% else %}
rs{{ copy.id }} s{{ copy.id }} p{{ copy.id }} {{ "%.6g"|format(copy.value) }}
{% endif %}
vam{{ copy.id }} p{{ copy.id }} a{{ copy.id }} 0
{% if copy.cell %}
xdut{{ copy.id }} {{ copy.dut_nodes }} {{ copy.cell }}
cl{{ copy.id }} y{{ copy.id }} 0 {{ "%.6g"|format(copy.load) }}
{% else %}
cpin{{ copy.id }} a{{ copy.id }} 0 {{ "%.6g"|format(copy.pin_cap) }}
{% endif %}
{% endfor %}

.control
set num_threads=1
rusage netloadtime
stop after {{ points }}
{% for pass in passes %}
{% for element, value in pass.alters %}
alter {{ element }} = {{ "%.6g"|format(value) }}
{% endfor %}
{% for source, points in pass.sources %}
alter @{{ source }}[pwl] = [ {{ points }} ]
{% endfor %}
tran {{ "%.4g"|format(pass.stop / 50) }} {{ "%.6g"|format(pass.stop) }}
let points = length(time)
echo "@@ n{{ loop.index0 }} $&points"
{% for name, spec in pass.measures %}
meas tran {{ name }} {{ spec }}
echo "@@ {{ name }} $&{{ name }}"
{% endfor %}
destroy all
{% endfor %}
echo "@@end"
.endc
.end
