* operating point of bias_core at {{ label }}
{{ header }}
.include "{{ netlist }}"
VDD vdd 0 {{ vdd }}
VBLK vdd vblk 0
* trim code 16, the mid code
.param b0=0 b1=0 b2=0 b3=0 b4=1
{% for k in range(5) -%}
ET{{ k }} TRIM{{ k }} 0 vdd 0 {b{{ k }}}
{% endfor -%}
XDUT vblk 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 bias_core
{% for k in range(8) -%}
XL{{ k }} g{{ k }} g{{ k }} vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ load_w }} l={{ load_l }}
VI{{ k }} g{{ k }} IOUT{{ k }} 0
{% endfor -%}
.nodeset v(xdut.ng)={{ nodeset.ng }} v(xdut.pg)={{ nodeset.pg }} v(xdut.ncas)={{ nodeset.ncas }} v(xdut.pcas)={{ nodeset.pcas }} v(xdut.nd)={{ nodeset.nd }}
.control
op
{% for name, expression in values -%}
let {{ name }} = {{ expression }}
print {{ name }}
{% endfor -%}
.endc
.end
