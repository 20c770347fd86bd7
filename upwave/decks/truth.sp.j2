* {{ title }}
{{ models }}
.include "{{ netlist }}"
.temp {{ temp }}

{% for supply in supplies %}
v{{ supply.node }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}
vhi hi 0 {{ vdd }}

{% for vector in vectors %}
xdut{{ loop.index0 }} {{ vector.nodes }} {{ cell }}
{% for output in vector.outputs %}
rload{{ loop.index0 }}_{{ vector.id }} {{ output }} 0 1e9
{% endfor %}
{% endfor %}

.control
set num_threads=1
rusage netloadtime
stop after {{ points }}
op
{% for vector in vectors %}
{% for output in vector.outputs %}
echo "@@ {{ output }} $&v({{ output }})"
{% endfor %}
{% endfor %}
echo "@@end"
.endc
.end
