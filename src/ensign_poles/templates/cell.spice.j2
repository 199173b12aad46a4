* {{ name }}: schematic of the drawn cell
* Written by `ensign-poles netlist` from {{ source }} and the template cell.spice.j2; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{% for device in devices -%}
{{ device.name }} {{ device.nets | join(" ") }} {{ device.model }}{% for key, value in device.params.items() %} {{ key }}={{ value }}{% endfor %}
{% endfor -%}
.ends {{ name }}
