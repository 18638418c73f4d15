* Two complementary ports with kit mismatch
.option seed={seed}
.option reltol=1e-6
.lib {library} {section}
.temp {temperature}

vdd vdd 0 {vdd}
vcm cm 0 {vcm_mid}

{circuit}

.control
save {saves}

* Sweep the common mode of all four gates
dc vcm {vcm_start} {vcm_stop} {vcm_step}

* Write one column a vector
set wr_singlescale
set wr_vecnames
wrdata {table} {saves}
echo "{end_marker}"
.endc

.end
