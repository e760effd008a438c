sg13_lv_nmos drain current with the gate off
.lib cornerMOSlv.lib mos_{{ process }}
.param supply = {{ vdd }}
vd d 0 {supply}
vg g 0 0
vs s 0 0
vb b 0 0
XM d g s b sg13_lv_nmos w={{ w }} l={{ l }} ng=1
.control
set num_threads=1
op
let id = -i(vd)
echo "id = $&id"
.endc
.end
