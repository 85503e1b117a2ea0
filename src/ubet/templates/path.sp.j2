* {{ title }}
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
* the mapped netlist: the kit's subcircuit for each instance
{% for instance in instances -%}
x{{ instance.name }} {{ instance.nodes | join(' ') }} {{ instance.cell }}
{% endfor -%}
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* wire capacitance of each net and the load of each output port
{% for capacitor in capacitors -%}
c{{ capacitor.name }} {{ capacitor.node }} 0 {{ capacitor.farad }}
{% endfor %}
* inputs, altered per run
{% for source in sources -%}
v{{ source }} {{ source }} 0 pwl(0 0 1 0)
{% endfor %}
.option {{ options }}

.control
set wr_vecnames
set wr_singlescale
option numdgt={{ digits }}
{% for run in runs %}
* run {{ loop.index0 }}: {{ run.label }}
{% for source, values in run.waves.items() -%}
alter @v{{ source }}[pwl] = [ {{ values | join(' ') }} ]
print @v{{ source }}[pwl]
{% endfor -%}
tran {{ run.print_step }} {{ run.stop }} 0 {{ max_step }}
rusage traniter
wrdata point{{ loop.index0 }}.txt{% for node in watched %} v({{ node }}){% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
