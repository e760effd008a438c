resistive divider
.param top = {{ top }}
v1 in 0 1
r1 in out {top}
r2 out 0 {{ bottom }}
.control
set num_threads=1
op
let vout = v(out)
let iin = -i(v1)
echo "vout = $&vout"
echo "iin = $&iin"
.endc
.end
