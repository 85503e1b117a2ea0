* {{ title }}
.include {{ header }}
.include {{ netlist }}

* supplies and output load
vvdd vdd 0 dc {{ vdd }}
vvss vss 0 dc 0
cload {{ output }} 0 {{ load }}

* unit ramp
vedge edge 0 pwl(0 0 {{ delay }} 0 {{ ramp_end }} 1)

* drives: level source in series with swing times the unit ramp
{% for pin in pins -%}
vlevel_{{ pin }} level_{{ pin }} 0 dc 0 ac 0
eswing_{{ pin }} {{ pin }} level_{{ pin }} edge 0 0
{% endfor %}
xdut {{ nodes | join(' ') }} {{ cell }}

.control
set wr_vecnames
set wr_singlescale
option numdgt={{ digits }}
{% if sweeps %}
* loop vectors must exist before the first analysis, so that every later plot sees them
let sweep_levels = vector({{ sweep_count }}) * {{ sweep_step }}
let k = 0
{% endif -%}
{% for point in points %}
* {{ point.name }}
{% for pin in pins -%}
alter vlevel_{{ pin }} dc = {{ point.levels[pin] }}
alter eswing_{{ pin }} gain = {{ point.swings[pin] }}
{% endfor -%}
tran {{ step }} {{ stop }} 0 {{ step }}
{% for pin in pins -%}
let tran_level_{{ pin }} = @vlevel_{{ pin }}[dc]
print tran_level_{{ pin }}
let tran_swing_{{ pin }} = @eswing_{{ pin }}[gain]
print tran_swing_{{ pin }}
{% endfor -%}
wrdata {{ point.name }}.txt{% for pin in pins %} v({{ pin }}) i(vlevel_{{ pin }}){% endfor %}
{% endfor -%}
{% for sweep in sweeps %}
* {{ sweep.name }}
{% for pin in pins -%}
alter eswing_{{ pin }} gain = 0
alter vlevel_{{ pin }} acmag = {{ 1 if pin == sweep.driven else 0 }}
{% if pin != sweep.driven -%}
alter vlevel_{{ pin }} dc = {{ sweep.levels[pin] }}
let ac_held_level_{{ pin }} = @vlevel_{{ pin }}[dc]
print ac_held_level_{{ pin }}
{% endif -%}
let ac_swing_{{ pin }} = @eswing_{{ pin }}[gain]
print ac_swing_{{ pin }}
let ac_magnitude_{{ pin }} = @vlevel_{{ pin }}[acmag]
print ac_magnitude_{{ pin }}
{% endfor -%}
* only the driven level moves in the loop: each echo there costs about as much as the AC analysis
let k = 0
while k < {{ sweep_count }}
  let level = sweep_levels[k]
  alter vlevel_{{ sweep.driven }} dc = level
  ac lin 1 {{ frequency }} {{ frequency }}
  let ac_level = @vlevel_{{ sweep.driven }}[dc]
  print ac_level
  let ac_current = imag(i(vlevel_{{ sweep.driven }}))
  print ac_current
  let k = k + 1
end
{% endfor %}
quit
.endc
.end
