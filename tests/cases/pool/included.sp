load from an included netlist
.include {{ netlist }}
v1 in 0 1
xload in 0 load
.control
set num_threads=1
op
let iin = -i(v1)
echo "iin = $&iin"
.endc
.end
