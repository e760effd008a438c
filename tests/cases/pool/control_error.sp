error in the control block after the figure
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let va = v(a)
echo "va = $&va"
let extra = nosuch + 1
.endc
.end
