* Feedback network noise with ideal resistors
*
* Ideal resistors are used on purpose. The body of SKY130's res_xhigh_po is a
* behavioural element with no thermal noise in ngspice (tests/test_passives.py),
* and the prediction takes the unit at its nominal {{ p.r1 | n }} Ohm on both kits.
* R2 with C2 runs from each output to its feedback node and R1 with C1 from
* each feedback node to the floating midpoint FBM. The outputs are at AC
* ground and each feedback node carries the port gates as {{ p.cp | n }} F.

.temp {{ p.temperature | n }}

* Outputs at AC ground, OUTP also the input that .noise asks for
voutp outp 0 dc 0 ac 1
voutn outn 0 dc 0 ac 0

{% for side in ("p", "n") %}
* {{ side | upper }} side of the divider
r2{{ side }} out{{ side }} fb{{ side }} {{ p.r2 | n }}
c2{{ side }} out{{ side }} fb{{ side }} {{ p.c2 | n }}
r1{{ side }} fb{{ side }} fbm {{ p.r1 | n }}
c1{{ side }} fb{{ side }} fbm {{ p.c1 | n }}
cp{{ side }} fb{{ side }} 0 {{ p.cp | n }}

{% endfor %}
.control

* Measure the noise between the feedback nodes
noise v(fbp, fbn) voutp lin 1 {{ p.frequency | n }} {{ p.frequency | n }}
setplot noise1
let density = onoise_spectrum
echo "sahel: density $&density"

echo "{{ end_marker }}"
.endc
.end
