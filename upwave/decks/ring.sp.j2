* {{ title }}
{{ models }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.options {{ options }}

* supplies, each from its own source
{% for supply in supplies %}
v{{ supply.node }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}
vctl_hi ctl_hi 0 {{ vdd }}

* stages and fanout
{% for instance in instances %}
{{ instance.name }} {{ instance.nodes }} {{ instance.cell }}
{% endfor %}
{% for load in loads %}
c{{ load.name }} {{ load.node }} 0 {{ "%.6g"|format(load.farads) }}
{% endfor %}

* nets from {{ spef }}
{% for resistor in resistors %}
r{{ loop.index }} {{ resistor.a }} {{ resistor.b }} {{ "%.6g"|format(resistor.ohms) }}
{% endfor %}
{% for capacitor in capacitors %}
cw{{ loop.index }} {{ capacitor.node }} 0 {{ "%.6g"|format(capacitor.farads) }}
{% endfor %}

* defined start
.ic v({{ start }})=0

.control
set num_threads=1
rusage netloadtime
stop after {{ points }}
tran {{ "%.4g"|format(step) }} {{ "%.6g"|format(stop) }} 0 {{ "%.4g"|format(step) }}
let points = length(time)
echo "@@ n0 $&points"
{% for line in measures %}
{{ line }}
{% endfor %}
echo "@@end"
.endc
.end
