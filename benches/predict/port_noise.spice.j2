* Port A noise with its folding stage
*
* A_in and A_fb share an ideal tail of {{ p.tail_current | n }} A. A_in drains into the
* PMOS-side folding node P and A_fb into N, the same node of the other half.
* Each half folds through its PMOS cascode into a node X held at {{ p.hold | n }} V,
* which also feeds the NMOS cascode and folding sink. The output is the
* difference of the two hold currents as a voltage, 1 V per A.
{% import "devices.spice.j2" as devices %}

.lib {{ library }} {{ section }}
.temp {{ temperature | n }}

{% for role in ("port_n", "fold_p", "cascode_p", "cascode_n", "fold_n") %}
{{ devices.array(roles[role]) }}
{% endfor %}
* Supply, common mode and bias
vdd vdd 0 dc {{ vdd | n }}
vcm cm 0 dc {{ vcm | n }}
vgate_fold_p gfp 0 dc {{ p.gate_fold_p | n }}
vgate_cascode_p gcp 0 dc {{ p.gate_cascode_p | n }}
vgate_cascode_n gcn 0 dc {{ p.gate_cascode_n | n }}
vgate_fold_n gfn 0 dc {{ p.gate_fold_n | n }}

* Port A on its ideal tail, the input on A_in
vin in cm dc 0 ac 1
itail t 0 dc {{ p.tail_current | n }}
xa_in p in t 0 {{ roles.port_n.name }}
xa_fb n cm t 0 {{ roles.port_n.name }}
.nodeset v(t)={{ p.tail | n }} v(p)={{ p.fold_p | n }} v(n)={{ p.fold_p | n }}

{% for side in ("p", "n") %}
* Folding stage on {{ side | upper }}, its cascode drains held
xfold_p_{{ side }} {{ side }} gfp vdd vdd {{ roles.fold_p.name }}
xcascode_p_{{ side }} x{{ side }} gcp {{ side }} vdd {{ roles.cascode_p.name }}
vhold_{{ side }} x{{ side }} 0 dc {{ p.hold | n }}
xcascode_n_{{ side }} x{{ side }} gcn s{{ side }} 0 {{ roles.cascode_n.name }}
xfold_n_{{ side }} s{{ side }} gfn 0 0 {{ roles.fold_n.name }}
.nodeset v(s{{ side }})={{ p.fold_n | n }}

{% endfor %}
* Take the difference of the hold currents
hout_p out middle vhold_p 1
hout_n middle 0 vhold_n -1

.control

* Read the operating point
op
let fold_p = v(p)
let fold_n = v(sp)
let tail = v(t)
echo "sahel: fold_p $&fold_p"
echo "sahel: fold_n $&fold_n"
echo "sahel: tail $&tail"

* Refer the output noise to the input
noise v(out) vin lin 1 {{ p.frequency | n }} {{ p.frequency | n }}
setplot noise1
let density = inoise_spectrum
echo "sahel: density $&density"

echo "{{ end_marker }}"
.endc
.end
