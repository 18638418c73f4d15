CFIA common-mode loop gain by Tian probes over the input common mode around THR

* Break each loop at the sense pins, as the loop deck does
xdut vdd 0 inp inn outp outn outp_s outn_s ibias pd cfia
vprobep outp outp_s dc 0 ac 0
vproben outn outn_s dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
vdd vdd 0 {vdd}
vpd pd 0 0
ibias vdd ibias 10u
vmid mid 0 {vdd/2}
vshift cm mid dc 0
vinp inp cm 0
vinn inn cm 0
rloadp outp 0 100k
cloadp outp 0 5p
rloadn outn 0 100k
cloadn outn 0 5p

.control
set num_threads=1

* Find each operating point by a transient from zero, as the other spec
* decks do, and read THR at VDD/2
optran 0 0 0 20n 60u 0
op
let thr_v = v(xdut.thr)
let mid_v = v(mid)
set thr = "$&thr_v"
set mid = "$&mid_v"
if thr_v < 0.5 | thr_v > mid_v
  echo "Error: THR sits at $thr V, outside 0.5 V to VDD/2, so the core lacks that net"
end
print thr_v

* Step the input common mode from THR - 0.2 V to THR + 0.3 V
set least = 360
set step = 0
foreach name m200 m150 m100 m50 0 p50 p100 p150 p200 p250 p300
  let shift = $thr - 0.2 + 0.05 * $step - $mid
  alter vshift dc = $&shift
  op
  foreach node xdut.fbp xdut.fbn xdut.fbm
    if abs(v($node) - v(cm)) > 0.2
      echo "Error: $node sits more than 0.2 V from the input common mode"
    end
  end

  * Drive both probes together, voltage then current
  alter iprobep acmag=0
  alter iproben acmag=0
  alter vprobep acmag=1
  alter vproben acmag=1
  ac dec 10 10k 100meg
  let cvx = (v(outp) + v(outn)) / 2
  let cix = (i(vprobep) + i(vproben)) / 2
  set voltage_run = $curplot
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=1
  alter iproben acmag=1
  ac dec 10 10k 100meg
  let cvy = (v(outp) + v(outn)) / 2
  let ciy = (i(vprobep) + i(vproben)) / 2
  let cm_loop = -1 / (1 - 1 / (2 * ({$voltage_run}.cix * cvy - {$voltage_run}.cvx * ciy) + {$voltage_run}.cvx + ciy))
  let cm_mag = mag(cm_loop)
  let cm_phase = 180 / pi * cph(cm_loop)
  meas ac cm_ugf when cm_mag=1 fall=1
  meas ac cm_phase_at_ugf find cm_phase when cm_mag=1 fall=1
  let margin = 180 + cm_phase_at_ugf
  let cm_pm_$name = margin
  print cm_pm_$name
  if margin < $least
    set least = "$&margin"
  end
  let next = $step + 1
  set step = "$&next"
end
let cm_pm_least_deg = $least
print cm_pm_least_deg
.endc
.end
