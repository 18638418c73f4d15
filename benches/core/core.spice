* CFIA open-loop core: {title}
*
* The generated cfia_ol with its sub-cells, fed from VDD with 10 uA sunk
* into IBIAS, each output loaded with 100 kOhm and 5 pF to VSS. {about}

{libraries}
.temp {temperature}
{options}{includes}

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vpd pd 0 0

* Limited-compliance reference, which stops as IBIAS reaches VDD
bibias vdd ibias i = 10u*tanh(max(v(vdd) - v(ibias), 0)/0.1)

rload_p outp 0 100k
cload_p outp 0 5p
rload_n outn 0 100k
cload_n outn 0 5p

{circuit}

.control
{analysis}
echo "{end_marker}"
.endc

.end
