shared leakage run of {{ cell }}
.lib cornerMOSlv.lib mos_{{ process }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
* leakage tolerances
.option abstol=1e-15 vntol=1e-9 itl1=2000
{% for parameter in parameters -%}
.param {{ parameter.name }}={{ parameter.volts }}
{% endfor -%}
{% for source in sources -%}
v{{ source.port }} {{ source.port }} 0 {{ source.volts }}
{% endfor -%}
xcell {{ ports | join(" ") }} {{ cell }}
{% for start in starts -%}
.nodeset v({{ start.node }})={{ start.volts }}
{% endfor -%}
.control
set num_threads=1
{% for state in states -%}
{% if not loop.first -%}
{% for change in state.changes -%}
alterparam {{ change.name }}={{ change.volts }}
{% endfor -%}
reset
{% endif -%}
op
let p_{{ state.number }} = {{ state.power }}
echo "power_{{ state.number }} = $&p_{{ state.number }}"
{% for node in nodes -%}
let v_{{ node.label }}_{{ state.number }} = v({{ node.node }})
echo "v_{{ node.label }}_{{ state.number }} = $&v_{{ node.label }}_{{ state.number }}"
{% endfor -%}
{% endfor -%}
.endc
.end
