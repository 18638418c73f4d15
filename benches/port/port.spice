* CFIA ports: {title}
*
* Both ports with their steering cells and the shared threshold, from the
* generated netlists. An ideal {reference_ua} uA source into a diode of kit PMOS units
* on a supply of its own stands in for cfia_bias and gives PB. The drains of
* the pairs sit on ideal sources at the folding-node voltages of the design
* point. {about}

.lib {library} {section}
.temp {temperature}
{includes}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm cm 0 {vcm}
vpd pd 0 0
vpdb pdb 0 {vdd}
{sources}

{circuit}

.control
{analysis}
echo "{end_marker}"
.endc

.end
