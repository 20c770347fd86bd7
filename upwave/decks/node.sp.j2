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

* pins held, the internal node ramped
{% for node, volts in held %}
v{{ node }} {{ node }} 0 {{ "%.6g"|format(volts) }}
{% endfor %}
vn0 n0 0 {{ ramp }}
x0 {{ nodes }} {{ cell }}

.control
set num_threads=1
rusage netloadtime
stop after {{ points }}
tran {{ "%.4g"|format(step / 2) }} {{ "%.6g"|format(stop) }} 0 {{ "%.4g"|format(step) }}
let points = length(time)
echo "@@ n0 $&points"
set wr_singlescale
wrdata node.txt v(n0) i(vn0)
echo "@@end"
.endc
.end
