device sweep of {{ model }} w={{ w }} l={{ l }} ng={{ ng }} at {{ temp }} C
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}
* leakage tolerances
.option abstol={{ abstol }} vntol=1e-9

vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
xdut d g s b {{ model }} w={{ w }} l={{ l }} ng={{ ng }} ad={{ ad }} as={{ as_ }} pd={{ pd }} ps={{ ps }}

* a second copy with gate and both diffusions tied, for the bare junctions
vj j 0 0
vbj bj 0 0
xjunction j j j bj {{ model }} w={{ w }} l={{ l }} ng={{ ng }} ad={{ ad }} as={{ as_ }} pd={{ pd }} ps={{ ps }}

.control
set num_threads=1
* once ngspice has stepped gmin or sources in one analysis, later analyses of
* the same run read up to 0.5 pA more gate current, all of it into the bulk,
* so the gate is not read in the subthreshold grid and each later analysis
* starts from a reset circuit
{%- for vsb in sub_vsb %}
{%- set a = loop.index0 %}
alter vb = {{ sign * -vsb }}
{%- for vds in sub_vds %}
{%- set b = loop.index0 %}
alter vd = {{ sign * vds }}
dc vg {{ sign * sub_vgs[0] }} {{ sign * sub_vgs[-1] }} {{ sign * vgs_step }}
let idrain = {{ -sign }} * i(vd)
let isource = {{ sign }} * i(vs)
let k = 0
while k < {{ sub_vgs | length }}
  let x = idrain[k]
  let y = isource[k]
  echo "sd_{{ a }}_{{ b }}_$&k = $&x"
  echo "ss_{{ a }}_{{ b }}_$&k = $&y"
  let k = k + 1
end
{%- endfor %}
{%- endfor %}

* threshold by constant current at a small drain bias
reset
alter vd = {{ sign * threshold_vds }}
{%- for vsb in threshold_vsb %}
alter vb = {{ sign * -vsb }}
dc vg {{ sign * threshold_vgs[0] }} {{ sign * threshold_vgs[1] }} {{ sign * threshold_vgs[2] }}
let idrain = {{ -sign }} * i(vd)
meas dc found_{{ loop.index0 }} find v(g) when idrain={{ threshold_current }}
let x = {{ sign }} * found_{{ loop.index0 }}
echo "vth_{{ loop.index0 }} = $&x"
{%- endfor %}

* gate on: drain, source and bulk tied
reset
dc vg 0 {{ sign * gate_v[-1] }} {{ sign * gate_step }}
let igate = {{ -sign }} * i(vg)
let k = 0
while k < {{ gate_v | length }}
  let x = igate[k]
  echo "gon_$&k = $&x"
  let k = k + 1
end

* edge and junction: gate, source and bulk at 0
reset
dc vd 0 {{ sign * gate_v[-1] }} {{ sign * gate_step }}
let igate = {{ -sign }} * i(vg)
let ibulk = {{ sign }} * i(vb)
let k = 0
while k < {{ gate_v | length }}
  let x = igate[k]
  let y = ibulk[k]
  echo "edge_$&k = $&x"
  echo "junc_$&k = $&y"
  let k = k + 1
end

* bare junctions: gate and diffusions together against the bulk
reset
* PSP's own junction current of each diffusion; -ijd and -ijs are the
* reverse currents in the NMOS frame for both device types
save all @n.xjunction.n{{ model }}[ijd] @n.xjunction.n{{ model }}[ijs]
dc vj 0 {{ sign * gate_v[-1] }} {{ sign * gate_step }}
let ibulk = {{ sign }} * i(vbj)
let jdrain = -1 * @n.xjunction.n{{ model }}[ijd]
let jsource = -1 * @n.xjunction.n{{ model }}[ijs]
let k = 0
while k < {{ gate_v | length }}
  let x = ibulk[k]
  let y = jdrain[k]
  let z = jsource[k]
  echo "diode_$&k = $&x"
  echo "ijd_$&k = $&y"
  echo "ijs_$&k = $&z"
  let k = k + 1
end
.endc
.end
