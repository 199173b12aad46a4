* {{ name }}: linear netlist of the engine's model
* Written by ensign-poles from the model object that the engine solves; do not edit.
{% if scaled -%}
* Scaled for .pz: C times {{ frequency }}/{{ impedance }}, G and gm divided by {{ impedance }}, R times {{ impedance }}.
* The printed roots times {{ frequency }} are the model's roots in rad/s.
{% endif -%}
VIN {{ input }} 0 DC 0 AC 1
{% for line in elements -%}
{{ line }}
{% endfor -%}
.control
set noaskquit
{% if pz -%}
pz {{ input }} 0 {{ output }} 0 vol pz
print all
{% endif -%}
{% if ac -%}
ac dec {{ points }} {{ fstart }} {{ fstop }}
write ac.raw v({{ output }})
{% endif -%}
echo proof finished
.endc
.end
