resistor value with an unbalanced brace
v1 a 0 1
r1 a 0 {1k
.control
set num_threads=1
op
let va = v(a)
echo "va = $&va"
.endc
.end
