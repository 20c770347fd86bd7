* {{ title }}
{{ models }}
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* supplies
{% for supply in supplies %}
v{{ supply.node }} {{ supply.node }} 0 {{ supply.volts }}
{% endfor %}
vhi hi 0 {{ vdd }}

{% for copy in copies %}
* {{ copy.note }}
va{{ copy.id }} a{{ copy.id }} 0 {{ copy.pin }}
vy{{ copy.id }} y{{ copy.id }} 0 {{ copy.output }}
{% if copy.held %}
vn{{ copy.id }} n{{ copy.id }} 0 {{ copy.held }}
{% endif %}
xdut{{ copy.id }} {{ copy.nodes }} {{ cell }}
{% endfor %}

.control
set num_threads=1
rusage netloadtime
stop after {{ points }}
{{ analysis }}
let points = length({{ scale }})
echo "@@ n0 $&points"
set wr_singlescale
wrdata {{ data }} {{ vectors }}
echo "@@end"
.endc
.end
