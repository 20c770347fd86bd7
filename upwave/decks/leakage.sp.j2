* {{ title }}
{{ models }}
.include "{{ netlist }}"
.temp {{ temp }}
* leakage currents are picoamperes: gmin and abstol are set far below them
.options {{ options }}
vhi hi 0 {{ vdd }}

{% for state in states %}
* state {{ state.id }}: {{ state.when }}
{% for supply in state.supplies %}
{{ supply.source }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}
xdut{{ state.id }} {{ state.nodes }} {{ cell }}
{% endfor %}

.control
set num_threads=1
rusage netloadtime
stop after {{ points }}
op
{% for state in states %}
{% for supply in state.supplies %}
echo "@@ {{ supply.source }} $&i({{ supply.source }})"
{% endfor %}
{% for output in state.outputs %}
echo "@@ {{ output }} $&v({{ output }})"
{% endfor %}
{% endfor %}
echo "@@end"
.endc
.end
