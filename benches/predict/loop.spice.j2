* Half-circuit loop gain and closed-loop gain
*
* The test amplifier is one half of the core with the design point's devices
* and the real load. P carries A_in and B_fb, each on an ideal tail of half
* the port's tail current with a large capacitor, as the two ports carry equal
* currents in the balanced core. N carries the two idle PMOS port devices. The
* class-AB control joins the cascode drains GP and GN with the floating PMOS AP
* and NMOS AN, whose gates sit on VABP and VABN from the stacks BP and BQ and
* BN and BM, each stack on an ideal source of one bias leg. The output
* quiescent current thus follows from the stacks. FB also carries the gates of
* one NMOS and one PMOS port device, so it sees the real gate capacitance. An
* ideal VCVS makes 2 VCM - v(FB) for B_fb's gate and stands for the other
* half, since FBN = -FBP for a differential signal.
*
* The common-mode loop's mirror holds the output at VCM at DC. A servo drives
* its gate through an inductor with a large capacitor to ground, which opens
* the servo five decades below the first AC point.
*
* A Middlebrook voltage probe after the VCVS breaks the loop for AC. The VCVS
* has no output impedance, so v(FB)/v(BG) is the loop gain T. The second run
* sets the probe to zero, which closes the loop, and drives A_in's gate.
{% import "devices.spice.j2" as devices %}

.lib {{ library }} {{ section }}
.temp {{ temperature | n }}

{% for role in used_roles %}
{{ devices.array(roles[role]) }}
{% endfor %}
* Supply, common mode and bias
vdd vdd 0 dc {{ vdd | n }}
vcm cm 0 dc {{ vcm | n }}
vgate_fold_p gfp 0 dc {{ p.gate_fold_p | n }}
vgate_cascode_p gcp 0 dc {{ p.gate_cascode_p | n }}
vgate_cascode_n gcn 0 dc {{ p.gate_cascode_n | n }}
vgate_fold_n gfn 0 dc {{ p.gate_fold_n | n }}

* Input on A_in, both port devices on ideal tails with a large capacitor
vin in cm dc 0 ac 0
itail_a_in ta 0 dc {{ p.tail_current | n }}
ctail_a_in ta 0 {{ tail_capacitance | n }}
itail_b_fb tb 0 dc {{ p.tail_current | n }}
ctail_b_fb tb 0 {{ tail_capacitance | n }}

* Servo of the mirror gate, open for AC
vgate_mirror gms 0 dc {{ p.gate_mirror | n }}
eservo gmx gms cm o {{ servo_gain | n }}
lservo gmx gmr {{ servo_inductance | n }}
cservo gmr 0 {{ servo_capacitance | n }}

* Fixed terminals, an ideal source each
vtail_load_n tl 0 dc {{ p.tail | n }}
vdrain_load_n dl 0 dc {{ p.fold_p | n }}
vsource_idle_in si 0 dc {{ p.idle_source | n }}
vsource_idle_fb sf 0 dc {{ p.idle_source | n }}
vsource_load_p sl 0 dc {{ p.idle_source | n }}
vdrain_load_p dn 0 dc {{ p.fold_n | n }}

* Devices
{% for device in loop_devices %}
x{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ roles[device.role].name }}
{% endfor %}

* Legs of the class-AB stacks
ileg_p vabp 0 dc {{ p.leg_current | n }}
ileg_n vdd vabn dc {{ p.leg_current | n }}

* Load and compensation
rload o 0 {{ p.load_resistance | n }}
cload o 0 {{ p.load_capacitance | n }}
cmiller_p o p {{ p.miller | n }}
cmiller_n o n {{ p.miller | n }}

* Feedback network to FBM at VCM
r2 o fb {{ p.r2 | n }}
c2 o fb {{ p.c2 | n }}
r1 fb fbm {{ p.r1 | n }}
c1 fb fbm {{ p.c1 | n }}
vfbm fbm 0 dc {{ vcm | n }}

* Other half and the loop probe
einvert fbi cm cm fb 1
vprobe bg fbi dc 0 ac 1
.nodeset v(p)={{ p.fold_p | n }} v(n)={{ p.fold_n | n }} v(gp)={{ p.gate_p | n }} v(gn)={{ p.gate_n | n }} v(vabp)={{ p.gate_class_ab_p | n }} v(vabn)={{ p.gate_class_ab_n | n }} v(o)={{ vcm | n }} v(fb)={{ vcm | n }} v(ta)={{ p.tail | n }} v(tb)={{ p.tail | n }} v(gmr)={{ p.gate_mirror | n }}

.control

* Read the operating point
op
let out = v(o)
echo "sahel: out $&out"
{% for node in ("p", "n", "gp", "gn", "vabp", "vabn", "fb", "ta", "tb", "gmr") %}
let node_{{ node }} = v({{ node }})
echo "sahel: node_{{ node }} $&node_{{ node }}"
{% endfor %}

* Read the output quiescent currents
{% for name, expression in quiescent.items() %}
let {{ name }} = {{ expression }}
echo "sahel: {{ name }} $&{{ name }}"
{% endfor %}

* Read the port currents and the saturation margins
{% for device in loop_devices %}
{% if device.current %}
let current_{{ device.name }} = {{ device.current }}
echo "sahel: current_{{ device.name }} $&current_{{ device.name }}"
{% endif %}
{% if device.gm %}
let gm_{{ device.name }} = {{ device.gm }}
echo "sahel: gm_{{ device.name }} $&gm_{{ device.name }}"
{% endif %}
let saturation_{{ device.name }} = {{ device.saturation }}
echo "sahel: saturation_{{ device.name }} $&saturation_{{ device.name }}"
{% endfor %}

* Print the ports' gm ratio less one, which lies below the printed digits of each gm
let gm_excess = gm_a_in/gm_b_fb - 1
echo "sahel: gm_excess $&gm_excess"

* Measure the loop gain with the probe
ac dec {{ points_per_decade }} {{ sweep_start | n }} {{ sweep_stop | n }}
let loop_gain = v(fb)/v(bg)
let loop_magnitude = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let dc_gain = loop_magnitude[0]
meas ac ugf when loop_magnitude=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let phase_margin = 180 + phase_at_ugf
echo "sahel: dc_gain $&dc_gain"
echo "sahel: ugf $&ugf"
echo "sahel: phase_margin $&phase_margin"

* Close the loop and drive A_in's gate
alter vprobe ac = 0
alter vin ac = 1
ac lin 1 {{ gain_frequency | n }} {{ gain_frequency | n }}
let gain = mag(v(o)/v(in))
let gain_error = 1 - gain/{{ ideal_gain | n }}
echo "sahel: gain $&gain"
echo "sahel: gain_error $&gain_error"

echo "{{ end_marker }}"
.endc
.end
