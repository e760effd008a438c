{{ devices | length }} series {{ model }} with every gate off at {{ temp }} C
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}
* leakage tolerances
.option abstol=1e-15 vntol=1e-9 itl1=2000
vdrain top 0 {{ vdd }}
vgate gate 0 0
vsource bottom 0 0
vbulk bulk 0 0
{% for device in devices -%}
{{ device.name }} {{ device.drain }} gate {{ device.source }} bulk {{ model }} w={{ w }} l={{ l }} ng={{ ng }}
+ ad={{ ad }} as={{ as_ }} pd={{ pd }} ps={{ ps }}
{% endfor -%}
.control
set num_threads=1
op
let drain = -i(vdrain)
let source = i(vsource)
echo "drain = $&drain"
echo "source = $&source"
{% for node in nodes -%}
let v_{{ node }} = v({{ node }})
echo "v_{{ node }} = $&v_{{ node }}"
{% endfor -%}
.endc
.end
