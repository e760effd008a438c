input currents of sg13g2_nand3_1 with every input high at -40 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp -40
.option abstol=1e-18 vntol=1e-9
vsupply supply 0 1.2
vground ground 0 0
va a 0 1.2
vb b 0 1.2
vc c 0 1.2
x1 y a b c supply ground sg13g2_nand3_1
.control
set num_threads=1
op
let a_current = -i(va)
let b_current = -i(vb)
let c_current = -i(vc)
echo "i_a = $&a_current"
echo "i_b = $&b_current"
echo "i_c = $&c_current"
.endc
.end
