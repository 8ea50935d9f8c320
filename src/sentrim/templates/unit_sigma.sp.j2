* {{ count }} trim DAC units, each two {{ model }} {{ w }}/{{ l }} um in series, at VSG {{ vsg }} V, VSD {{ vsd }} V, one mismatch draw each
{{ header }}
VDD vdd 0 {{ vdd }}
VG g 0 {{ gate }}
{% for k in range(count) -%}
X{{ k }}A m{{ k }} g vdd vdd {{ model }} w={{ w }} l={{ l }}
X{{ k }}B d{{ k }} g m{{ k }} vdd {{ model }} w={{ w }} l={{ l }}
V{{ k }} d{{ k }} 0 {{ drain }}
{% endfor -%}
.control
op
{% for k in range(count) -%}
let unit_na = 1e9*i(v{{ k }})
print unit_na
{% endfor -%}
.endc
.end
