flat leakage run of {{ top }}
.lib cornerMOSlv.lib mos_{{ process }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
* leakage tolerances
.option abstol=1e-15 vntol=1e-9 itl1=2000
{% for source in sources -%}
{{ source.name }} {{ source.node }} 0 {{ source.volts }}
{% endfor -%}
{% for instance in instances -%}
{{ instance.name }} {{ instance.nodes | join(" ") }} {{ instance.cell }}
{% endfor -%}
{% for start in starts -%}
.nodeset v({{ start.node }})={{ start.volts }}
{% endfor -%}
.control
set num_threads=1
op
let p = {% for source in sources if source.delivers -%}
{{ " + " if not loop.first }}{{ source.volts }} * (-i({{ source.name }}))
{%- endfor %}
echo "power = $&p"
{% for node in nodes -%}
let v_{{ node }} = v({{ node }})
echo "v_{{ node }} = $&v_{{ node }}"
{% endfor -%}
.endc
.end
