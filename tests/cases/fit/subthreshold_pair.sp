subthreshold pair of an sg13_lv_nmos at 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.option abstol=1e-18 vntol=1e-9
vd d 0 1.2
vg g 0 0.05
vs s 0 0
vb b 0 0
xm d g s b sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
.control
set num_threads=1
op
let low = i(vs)
echo "source_low = $&low"
reset
alter vg = 0.15
op
let high = i(vs)
echo "source_high = $&high"
.endc
.end
