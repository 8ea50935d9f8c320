* {{ count }} diodes of {{ model }} {{ w }}/{{ l }} um at {{ current }} A each, one mismatch draw each
{{ header }}
VDD vdd 0 1.8
{% for k in range(count) -%}
{% if pmos -%}
I{{ k }} d{{ k }} 0 {{ current }}
X{{ k }} d{{ k }} d{{ k }} vdd vdd {{ model }} w={{ w }} l={{ l }}
{% else -%}
I{{ k }} vdd d{{ k }} {{ current }}
X{{ k }} d{{ k }} d{{ k }} 0 0 {{ model }} w={{ w }} l={{ l }}
{% endif -%}
{% endfor -%}
.control
op
{% for k in range(count) -%}
let vgs_v = {{ 'v(vdd) - ' if pmos else '' }}v(d{{ k }})
print vgs_v
{% endfor -%}
.endc
.end
