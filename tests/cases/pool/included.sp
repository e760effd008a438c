load from an included netlist
.include {{ netlist }}
v1 in 0 1
xload in 0 load
.control
op
let iin = -i(v1)
echo "iin = $&iin"
.endc
.end
