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
* case {{ copy.id }}: {{ copy.note }}
vs{{ copy.id }} s{{ copy.id }} 0 pwl({{ copy.source }})
{% if copy.driver %}
xd{{ copy.id }} {{ copy.driver_nodes }} {{ copy.driver }}
{% else %}
rs{{ copy.id }} s{{ copy.id }} p{{ copy.id }} {{ "%.6g"|format(copy.ohms) }}
{% endif %}
{% if copy.pin_cap %}
cp{{ copy.id }} p{{ copy.id }} 0 {{ "%.6g"|format(copy.pin_cap) }}
{% endif %}
vam{{ copy.id }} p{{ copy.id }} a{{ copy.id }} 0
fq{{ copy.id }} 0 q{{ copy.id }} vam{{ copy.id }} 1
cq{{ copy.id }} q{{ copy.id }} 0 1f
rq{{ copy.id }} q{{ copy.id }} 0 1e9
xdut{{ copy.id }} {{ copy.dut_nodes }} {{ cell }}
cl{{ copy.id }} y{{ copy.id }} 0 {{ "%.6g"|format(copy.load) }}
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
