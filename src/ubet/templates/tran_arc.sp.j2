* {{ title }}
.include {{ header }}
.include {{ netlist }}

* cell and supplies
xdut {{ nodes | join(' ') }} {{ cell }}
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* inputs, altered per point
{% for source in sources -%}
v{{ source }} {{ source }} 0 pwl(0 0 1 0)
{% endfor %}
* external load, and the hold that starts an enabled output at the other rail; the initial values are
* no planned value, so an alter that ngspice refuses on the first point still shows in the echo
cload {{ output }} 0 1e-18
{% if hold -%}
vrail rail 0 dc -1
vhold hold 0 pwl(0 0 1 0)
bhold {{ output }} 0 i=v(hold)*(v({{ output }})-v(rail))
{% endif %}
.option {{ options }}

.control
set wr_vecnames
set wr_singlescale
option numdgt={{ digits }}
{% for point in points %}
* point {{ loop.index0 }}: output {{ point.edge }}, slew {{ point.slew }} ns, load {{ point.load }} pF
{% for source, values in point.waves.items() -%}
alter @v{{ source }}[pwl] = [ {{ values | join(' ') }} ]
print @v{{ source }}[pwl]
{% endfor -%}
{% if hold -%}
alter vrail dc = {{ point.rail }}
print @vrail[dc]
{% endif -%}
alter cload = {{ point.load_farad }}
print @cload[capacitance]
tran {{ point.print_step }} {{ point.stop }} 0 {{ max_step }}
rusage traniter
wrdata {{ prefix }}{{ loop.index0 }}.txt v({{ point.input }}) v({{ output }}) i(vvdd)
destroy all
{% endfor %}
quit
.endc
.end
