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

{% for copy in copies %}
* chain {{ copy.id }}: {{ copy.note }}
vs{{ copy.id }} s{{ copy.id }} 0 pwl({{ copy.source }})
{% if copy.driver %}
xd{{ copy.id }} {{ copy.driver_nodes }} {{ copy.driver }}
{% else %}
rs{{ copy.id }} s{{ copy.id }} p{{ copy.id }} {{ "%.6g"|format(copy.ohms) }}
{% endif %}
{% for stage in copy.stages %}
{{ stage.instance }} {{ stage.nodes }} {{ stage.cell }}
{% endfor %}
cl{{ copy.id }} {{ copy.last }} 0 {{ "%.6g"|format(copy.load) }}
.nodeset {% for node, volts in copy.rests %}v({{ node }})={{ "%.6g"|format(volts) }} {% endfor %}

{% endfor %}

.control
set num_threads=1
rusage netloadtime
stop after {{ points }}
tran {{ "%.4g"|format(stop / 50) }} {{ "%.6g"|format(stop) }}
let points = length(time)
echo "@@ n0 $&points"
{% for name, spec in measures %}
meas tran {{ name }} {{ spec }}
echo "@@ {{ name }} $&{{ name }}"
{% endfor %}
echo "@@end"
.endc
.end
