figure that is not a number
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let huge = 1e300*1e300
let ratio = huge - huge
echo "ratio = $&ratio"
.endc
.end
