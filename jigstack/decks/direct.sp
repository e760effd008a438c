direct leakage run of {{ cell }}
.lib cornerMOSlv.lib mos_{{ process }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
* leakage tolerances
.option abstol=1e-15 vntol=1e-9 itl1=2000
{% for source in sources -%}
v{{ source.port }} {{ source.port }} 0 {{ source.volts }}
{% endfor -%}
xcell {{ ports | join(" ") }} {{ cell }}
{% for start in starts -%}
.nodeset v({{ start.node }})={{ start.volts }}
{% endfor -%}
.control
set num_threads=1
op
let p = {% for source in sources if source.delivers -%}
{{ " + " if not loop.first }}{{ source.volts }} * (-i(v{{ source.port }}))
{%- endfor %}
echo "power = $&p"
{% for output in outputs -%}
let v_{{ output }} = v({{ output }})
echo "v_{{ output }} = $&v_{{ output }}"
{% endfor -%}
.endc
.end
