* {{ name }}: linear netlist of the engine's model
* Written by ensign-poles from the model object that the engine solves; do not edit.
VIN {{ input }} 0 DC 0 AC 1
{% for line in elements -%}
{{ line }}
{% endfor -%}
.control
set noaskquit
pz {{ input }} 0 {{ output }} 0 vol pz
print all
ac dec {{ points }} {{ fstart }} {{ fstop }}
write ac.raw v({{ output }})
echo proof finished
.endc
.end
