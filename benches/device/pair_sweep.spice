* Complementary pair common-mode sweep
.lib {library} {corner}
.temp {temperature}

vdd vdd 0 {vdd}
vcm cm 0 {vcm_mid}
vndrain ndrain 0 {n_drain}
vpdrain pdrain 0 {p_drain}

* NMOS pair on an NMOS mirror tail
xna ndrain cm ntail 0 {nmos} w={n_w} l={n_l} nf={n_nf}
xnb ndrain cm ntail 0 {nmos} w={n_w} l={n_l} nf={n_nf}
xnt ntail nbias 0 0 {nmos} w={nt_w} l={nt_l} nf=1
xnr nbias nbias 0 0 {nmos} w={nt_w} l={nt_l} nf=1
inr vdd nbias {tail_current}

* PMOS pair on a PMOS mirror tail, well on VDD as in cfia_quad_p
xpa pdrain cm ptail vdd {pmos} w={p_w} l={p_l} nf={p_nf}
xpb pdrain cm ptail vdd {pmos} w={p_w} l={p_l} nf={p_nf}
xpt ptail pbias vdd vdd {pmos} w={pt_w} l={pt_l} nf=1
xpr pbias pbias vdd vdd {pmos} w={pt_w} l={pt_l} nf=1
ipr pbias 0 {tail_current}

* Native NMOS pair on its own copy of the NMOS tail
xva ndrain cm vtail 0 {native} w={v_w} l={v_l} nf={v_nf}
xvb ndrain cm vtail 0 {native} w={v_w} l={v_l} nf={v_nf}
xvt vtail vbias 0 0 {nmos} w={nt_w} l={nt_l} nf=1
xvr vbias vbias 0 0 {nmos} w={nt_w} l={nt_l} nf=1
ivr vdd vbias {tail_current}

.control
set num_threads=1
set rndseed=1
save {saves}

* Sweep the common mode
dc vcm {vcm_start} {vcm_stop} {vcm_step}

* Write one column a vector
set wr_singlescale
set wr_vecnames
wrdata {table} {saves}
.endc

.end
