* {{ title }}
.include {{ header }}
.include {{ netlist }}

* supplies and inputs; the output is left open
vvdd vdd 0 dc {{ vdd }}
vvss vss 0 dc 0
{% for pin in pins -%}
vlevel_{{ pin }} {{ pin }} 0 dc 0
{% endfor %}
xdut {{ nodes | join(' ') }} {{ cell }}

.control
option numdgt={{ digits }}
option {{ options }}
{% for state in states %}
* {{ state.name }}
{% for pin in pins -%}
alter vlevel_{{ pin }} dc = {{ state.levels[pin] }}
{% endfor -%}
op
let supply_level = @vvdd[dc]
print supply_level
{% for pin in pins -%}
let level_{{ pin }} = @vlevel_{{ pin }}[dc]
print level_{{ pin }}
let input_current_{{ pin }} = i(vlevel_{{ pin }})
print input_current_{{ pin }}
{% endfor -%}
let supply_current = i(vvdd)
print supply_current
let output_voltage = v({{ output }})
print output_voltage
{% for probe in probes -%}
let {{ probe.name }} = {{ probe.vector }}
print {{ probe.name }}
{% endfor -%}
{% endfor %}
quit
.endc
.end
