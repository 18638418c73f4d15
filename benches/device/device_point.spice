* Device at a fixed drain current
.lib {library} {section}
.temp {temperature}

* Hold the drain and sense its current as a voltage
vdrain drain 0 {vds}
vgate gate 0 dc 0 ac 1
{dut}
hsense sense 0 vdrain 1

.control

* Sweep the gate
dc vgate {vg_start} {vg_stop} {vg_step}
let idrain = {current_sign}*i(vdrain)
set sweepplot = $curplot

foreach target {targets}

* Find the gate voltage for the target current
  setplot $sweepplot
  meas dc vgfound find v(gate) when idrain=$target
  set vg = $&vgfound
  alter vgate dc = $vg

* Refine with two Newton steps on gm
  op
  let vgnext = $vg + {gate_sign}*($target - {current_sign}*i(vdrain))/({gm})
  set vg = $&vgnext
  alter vgate dc = $vg
  op
  let vgnext = $vg + {gate_sign}*($target - {current_sign}*i(vdrain))/({gm})
  set vg = $&vgnext
  alter vgate dc = $vg
  op

* Print the operating point
  let id = {current_sign}*i(vdrain)
  let vgs = {gate_sign}*v(gate)
  let vth = abs({vth})
  let vdsat = abs({vdsat})
  let gm = {gm}
  let gds = {gds}
  let cgg = {cgg}
  echo "sahel: id_$target $&id"
  echo "sahel: vgs_$target $&vgs"
  echo "sahel: vth_$target $&vth"
  echo "sahel: vdsat_$target $&vdsat"
  echo "sahel: gm_$target $&gm"
  echo "sahel: gds_$target $&gds"
  echo "sahel: cgg_$target $&cgg"

* Refer the drain noise to the gate
  noise v(sense) vgate dec 1 1e3 1e5
  setplot previous
  let vn1k = inoise_spectrum[0]
  let vn10k = inoise_spectrum[1]
  let vn100k = inoise_spectrum[2]
  echo "sahel: vn1k_$target $&vn1k"
  echo "sahel: vn10k_$target $&vn10k"
  echo "sahel: vn100k_$target $&vn100k"
end
echo "{end_marker}"
.endc

.end
