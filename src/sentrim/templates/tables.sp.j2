* sentrim tables: {{ model }}, corner {{ corner }}, {{ temp }} C
{{ header }}
{%- for size in sizes %}
X{{ size.name }} d g 0 b {{ model }} w={{ size.w }} l={{ size.l }}
{%- endfor %}
{%- if polarity > 0 %}
VG g 0 0
VD d 0 0
VB 0 b 0
{%- else %}
* pfet: the sources read VSG, VSD and VBS
VG 0 g 0
VD 0 d 0
VB b 0 0
{%- endif %}
.control
set filetype=binary
save v(g) v(d) v(b){% for vector in vectors %} {{ vector }}{% endfor %}
{%- for body in bodies %}
alter vb dc = {{ body.value }}
{%- for segment in body.segments %}
dc vg {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }} vd {{ segment.start }} {{ segment.stop }} {{ segment.step }}
write {{ segment.raw }}
destroy all
{%- endfor %}
{%- endfor %}
echo sweeps = {{ count }}
.endc
.end
