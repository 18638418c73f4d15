* Complementary pair common-mode sweep
.lib {library} {section}
.temp {temperature}

vdd vdd 0 {vdd}
vcm cm 0 {vcm_mid}
vndrain ndrain 0 {n_drain}
vpdrain pdrain 0 {p_drain}

* NMOS pair on an NMOS mirror tail
xna ndrain cm ntail 0 {nmos} {n_size}
xnb ndrain cm ntail 0 {nmos} {n_size}
xnt ntail nbias 0 0 {nmos} {nt_size}
xnr nbias nbias 0 0 {nmos} {nt_size}
inr vdd nbias {tail_current}

* PMOS pair on a PMOS mirror tail, well on VDD as in cfia_quad_p
xpa pdrain cm ptail vdd {pmos} {p_size}
xpb pdrain cm ptail vdd {pmos} {p_size}
xpt ptail pbias vdd vdd {pmos} {pt_size}
xpr pbias pbias vdd vdd {pmos} {pt_size}
ipr pbias 0 {tail_current}

* Native NMOS pair on its own copy of the NMOS tail
xva ndrain cm vtail 0 {native} {v_size}
xvb ndrain cm vtail 0 {native} {v_size}
xvt vtail vbias 0 0 {nmos} {nt_size}
xvr vbias vbias 0 0 {nmos} {nt_size}
ivr vdd vbias {tail_current}

.control
save {saves}

* Sweep the common mode
dc vcm {vcm_start} {vcm_stop} {vcm_step}

* Write one column a vector
set wr_singlescale
set wr_vecnames
wrdata {table} {saves}
echo "{end_marker}"
.endc

.end
