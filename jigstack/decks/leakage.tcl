read_liberty "{{ library }}"
read_verilog "{{ netlist }}"
link_design {{ top }}

# every input gets a case value, because OpenSTA then evaluates the when
# strings on constant pins and puts each instance in exactly one leakage
# state, whereas a free input would weight the states by a default duty of one half
{% for port, level in cases -%}
set_case_analysis {{ level }} [get_ports {{ port }}]
{% endfor %}
report_power -digits 6
