* {{ title }}
.include {{ header }}
.include {{ netlist }}

* gate and drain drives; pMOS mirrored
vgn gn 0 dc 0
vdn dn 0 dc {{ vds[0] }}
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1

{% for device in devices -%}
vm{{ device.index }} {{ 'dn' if device.kind == 'nmos' else 'dp' }} d{{ device.index }} dc 0
xd{{ device.index }} d{{ device.index }} {{ 'gn' if device.kind == 'nmos' else 'gp' }} 0 0 {{ device.model }} w={{ device.width }} l={{ device.length }} ng={{ device.fingers }}
{% endfor %}
.control
set wr_vecnames
set wr_singlescale
option numdgt={{ digits }}
save {% for device in devices %}i(vm{{ device.index }}) @n.xd{{ device.index }}.n{{ device.model }}[vth] {% endfor %}

let vds = vector({{ vds | length }})
{% for value in vds -%}
let vds[{{ loop.index0 }}] = {{ value }}
{% endfor -%}
let k = 0
while k < {{ vds | length }}
  let drain = vds[k]
  alter vdn dc = drain
  dc vgn {{ vg_start }} {{ vg_stop }} {{ vg_step }}
  let held = @vdn[dc]
  print held
  wrdata {{ prefix }}{$&k}.txt {% for device in devices %}i(vm{{ device.index }}) @n.xd{{ device.index }}.n{{ device.model }}[vth] {% endfor %}

  let k = k + 1
end
quit
.endc
.end
