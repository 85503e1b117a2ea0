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
* external load and the pull resistor to the rail opposite the driven level; the initial values are no
* planned value, so an alter that ngspice refuses on the first point still shows in the echo
cload {{ output }} 0 1e-18
vpull pull 0 dc -1
rpull {{ output }} pull {{ resistance }}

.option {{ options }}

.control
set wr_vecnames
set wr_singlescale
option numdgt={{ digits }}
save v({{ input }}) v({{ output }}){% for device in devices %} {{ device }}{% endfor %}
print @rpull[resistance]
{% for point in points %}
* point {{ loop.index0 }}: {{ point.label }}, slew {{ point.slew }} ns, load {{ point.load }} pF
{% for source, values in point.waves.items() -%}
alter @v{{ source }}[pwl] = [ {{ values | join(' ') }} ]
print @v{{ source }}[pwl]
{% endfor -%}
alter vpull dc = {{ point.rail }}
print @vpull[dc]
alter cload = {{ point.load_farad }}
print @cload[capacitance]
tran {{ point.print_step }} {{ point.stop }} 0 {{ max_step }}
rusage traniter
wrdata {{ prefix }}{{ loop.index0 }}.txt v({{ input }}) v({{ output }}){% for device in devices %} {{ device }}{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
