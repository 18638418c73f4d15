* Port device gm at its design current
*
* One {{ roles.port_n.name }} device carries {{ p.current | n }} A with VDS = {{ p.vds | n }} V and
* VSB = {{ p.vsb | n }} V. The drain and source are held by ideal sources, and a
* high-gain source drives the gate from the error between the drain current and
* its target, so the current is exact to a part in 1e4. The drive saturates at
* VDD either side of the source. An unlimited drive once settled with the SG13G2
* gate at some 18 kV, where the model passes only a quarter of the target. An
* inductor closes that loop at DC and opens it for AC, where a capacitor drives
* the gate.
{% import "devices.spice.j2" as devices %}

.lib {{ library }} {{ section }}
.temp {{ temperature | n }}

{{ devices.array(roles.port_n) }}
* Hold the drain and source
vdrain d 0 dc {{ (p.vsb + p.vds) | n }} ac 0
vsource s 0 dc {{ p.vsb | n }} ac 0
xdut d g s 0 {{ roles.port_n.name }}

* Drive the gate from the current error
vtarget target 0 dc {{ (p.current * sense) | n }}
hsense 0 sensed vdrain {{ sense | n }}
bgate drive s v = {{ vdd | n }}*tanh({{ (gate_gain / vdd) | n }}*(v(target) - v(sensed)))
lbreak drive g {{ break_inductance | n }}
cinject g inject {{ inject_capacitance | n }}
vinject inject 0 dc 0 ac 1
.nodeset v(g)={{ (p.vsb + p.vgs) | n }} v(drive)={{ (p.vsb + p.vgs) | n }}

.control

* Read the operating point
op
let id = -i(vdrain)
let vgs = v(g) - v(s)
echo "sahel: id $&id"
echo "sahel: vgs $&vgs"

* Measure gm at the held drain
ac lin 1 {{ ac_frequency | n }} {{ ac_frequency | n }}
let gm = real(-i(vdrain)/v(g))
echo "sahel: gm $&gm"

echo "{{ end_marker }}"
.endc
.end
