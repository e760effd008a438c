single {{ model }} w={{ w }} l={{ l }} ng={{ ng }} at vd={{ vd }} vg={{ vg }} vs={{ vs }} vb={{ vb }} and {{ temp }} C
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}
* leakage tolerances of the direct runs: at 1e-18 A the node behind the gate
* resistance of the kit's PSP card cannot meet the tolerance in floating
* point, and the run steps
.option abstol=1e-15 vntol=1e-9 itl1=2000

vd d 0 {{ vd }}
vg g 0 {{ vg }}
vs s 0 {{ vs }}
vb b 0 {{ vb }}
xdut d g s b {{ model }} w={{ w }} l={{ l }} ng={{ ng }} ad={{ ad }} as={{ as_ }} pd={{ pd }} ps={{ ps }}

.control
set num_threads=1
op

* terminal currents, into the device
let x = -i(vd)
echo "drain = $&x"
let x = -i(vg)
echo "gate = $&x"
let x = -i(vs)
echo "source = $&x"
let x = -i(vb)
echo "bulk = $&x"

* PSP operating-point currents, in the NMOS frame with drain and source
* swapped where that frame's vds is negative
{%- for name in opvars %}
let x = @n.xdut.n{{ model }}[{{ name }}]
echo "{{ name }} = $&x"
{%- endfor %}
.endc
.end
