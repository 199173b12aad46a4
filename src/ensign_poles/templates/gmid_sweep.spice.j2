* gm/ID sweep of {{ model }} at {{ corner.name }}
* Written by `ensign-poles gmid` from the template gmid_sweep.spice.j2; one device for each length and Vsb,
* each one finger of W = {{ width }} um with the source and drain areas of a finger between two others.
.lib {{ lib }} {{ corner.process }}
.temp {{ corner.temp }}

vg g 0 0
vd d 0 {{ sign * vds[0] }}
{% for vsb in vsb -%}
vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ -sign * vsb }}
{% endfor -%}
{% for device in devices -%}
{{ device.name }} d g 0 b{{ device.bulk }} {{ model }} W={{ width }} L={{ device.length }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
{% endfor %}
.control
set num_threads=1
save v(g) v(d)
{% for device in devices -%}
save{% for name in parameters %} @m.{{ device.name }}.m{{ model }}[{{ name }}]{% endfor %}

{% endfor -%}
dc vg 0 {{ sign * vgs_stop }} {{ sign * vgs_step }} vd {{ sign * vds[0] }} {{ sign * vds[1] }} {{ sign * vds[2] }}
write sweep.raw
echo "gm/ID sweep finished"
.endc
.end
