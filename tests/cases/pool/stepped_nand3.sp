nand3 state that ngspice reaches only by stepping at ss and -40 C
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp -40
.option abstol=1e-18 vntol=1e-9
vsupply supply 0 1.08
vground ground 0 0
va a 0 1.08
vb b 0 1.08
vc c 0 0
x1 y a b c supply ground sg13g2_nand3_1
.control
set num_threads=1
op
let p = 1.08 * (-i(vsupply)) + 1.08 * (-i(va)) + 1.08 * (-i(vb))
echo "power = $&p"
.endc
.end
