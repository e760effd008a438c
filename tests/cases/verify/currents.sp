source currents of sg13g2_nand3_1 with A and B high
.lib cornerMOSlv.lib mos_{{ process }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option abstol=1e-18 vntol=1e-9
vsupply supply 0 {{ vdd }}
vground ground 0 0
va a 0 {{ vdd }}
vb b 0 {{ vdd }}
vc c 0 0
x1 y a b c supply ground sg13g2_nand3_1
.control
set num_threads=1
op
let supply_current = -i(vsupply)
let a_current = -i(va)
let b_current = -i(vb)
echo "i_vdd = $&supply_current"
echo "i_a = $&a_current"
echo "i_b = $&b_current"
.endc
.end
