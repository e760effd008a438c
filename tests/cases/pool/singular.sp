two voltage sources in parallel
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
set num_threads=1
op
let va = v(a)
echo "va = $&va"
.endc
.end
