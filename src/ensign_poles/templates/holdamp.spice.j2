* holdamp: the hold amplifier on {{ kit }}
* Written by `ensign-poles size --kit {{ kit }}` from {{ source }} and the template holdamp.spice.j2; do not edit.
* PMOS folded cascode (M1 to M8, tail M11), PMOS common source M9 with its sink M10, Cc and Rc from out into vx,
* and the bias network MB1 to MB6 fed from ibias. Every finger is an instance of its own, with the source
* and drain area and perimeter of a finger between two others.
.subckt holdamp vdd vss inp inn out ibias
{% for device in devices -%}
* {{ device.name }}: {{ device.role }}
{% for nets in device.fingers -%}
X{{ device.name }}_{{ loop.index }} {{ nets | join(" ") }} {{ device.model }} W={{ device.w }} L={{ device.l }} ad={{ device.area }} as={{ device.area }} pd={{ device.perimeter }} ps={{ device.perimeter }}
{% endfor -%}
{% endfor -%}
* Cc: compensation capacitor, top plate on vx
{% for unit in range(cc.units) -%}
XCC_{{ unit + 1 }} vx vr {{ cc.model }} W={{ cc.w }} L={{ cc.l }}
{% endfor -%}
* Rc: nulling resistor from out to Cc, {{ rc.units }} res_xhigh_po {{ "body" if rc.units == 1 else "bodies in series" }}
{% for unit in range(rc.units) -%}
XRC_{{ unit + 1 }} {{ "out" if unit == 0 else "vr_" ~ unit }} {{ "vr" if unit + 1 == rc.units else "vr_" ~ (unit + 1) }} vss {{ rc.model }} W={{ rc.w }} L={{ rc.l }}
{% endfor -%}
.ends holdamp
