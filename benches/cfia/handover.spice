CFIA output common mode with the input common mode held at the steering threshold

* Feed both inputs through 1 kOhm from one common-mode source, which moves
* from VDD/2 to THR plus thr_offset over the first 10 us and then holds.
* THR is a bias of the core that the input common mode does not move. A
* 20 mV step on INP at 20 us then excites both loops.
xdut vdd 0 inp inn outp outn outp outn ibias pd cfia
vdd vdd 0 {vdd}
vpd pd 0 0
ibias vdd ibias 10u
vmid mid 0 {vdd/2}
bshift cm mid v = (v(xdut.thr) + {thr_offset} - v(mid)) * min(time / 10u, 1)
vstep srcp cm dc 0 pwl(0 0 20u 0 20.01u 20m)
rsrcp srcp inp 1k
rsrcn cm inn 1k
rloadp outp 0 100k
cloadp outp 0 5p
rloadn outn 0 100k
cloadn outn 0 5p

.control
set num_threads=1

* Start from the operating point at VDD/2, found by a transient from zero
* as in the other spec decks, then run the ramp, the hold and the step
optran 0 0 0 20n 60u 0
tran 20n 40u 0 100n

* Read THR, which a misnamed net would leave far outside its range
meas tran thr_v avg v(xdut.thr) from=30u to=40u
meas tran icm_v avg v(cm) from=30u to=40u
meas tran mid_v avg v(mid) from=30u to=40u
if thr_v < 0.5 | thr_v > mid_v
  echo "Error: THR sits at $&thr_v V, outside 0.5 V to VDD/2, so the core lacks that net"
end

* Measure the swing of the outputs' common mode and difference once settled
let ocm = (v(outp) + v(outn)) / 2
let odm = v(outp) - v(outn)
meas tran ocm_max max ocm from=30u to=40u
meas tran ocm_min min ocm from=30u to=40u
meas tran odm_max max odm from=30u to=40u
meas tran odm_min min odm from=30u to=40u
let ocm_pp_mv = 1e3 * (ocm_max - ocm_min)
let odm_pp_mv = 1e3 * (odm_max - odm_min)
print thr_v icm_v ocm_pp_mv odm_pp_mv

* Offset of the outputs' common mode, and the gain from the step, for the
* datasheet
let idm = v(inp) - v(inn)
meas tran ocm_avg avg ocm from=30u to=40u
meas tran odm_before avg odm from=15u to=20u
meas tran odm_after avg odm from=30u to=40u
meas tran idm_before avg idm from=15u to=20u
meas tran idm_after avg idm from=30u to=40u
let cm_offset_mv = 1e3 * (ocm_avg - icm_v)
let step_gain = (odm_after - odm_before) / (idm_after - idm_before)
print cm_offset_mv step_gain
.endc
.end
