# Kit passives and mismatch

The feedback network of the CFIA is built from 100 kOhm resistor units with a MIM capacitor across each, and the offset and CMRR of the ports follow from the VT mismatch of their devices. The sizing tool needs these facts for each kit at every corner of the specification. The kit description `kits/KIT.toml` holds them, `sahel_gmid.kit.load` reads them, and `tests/test_passives.py` holds them to ngspice.

## Reading the values

You get the resistor unit as `kit.resistor`, the MIM capacitor as `kit.capacitor` and the VT mismatch of each MOS device as `kit.device(name).avt`.

| call | result |
|---|---|
| `kit.resistor.value(corner, temperature)` | ohms of one unit at a passive corner and a temperature in C |
| `kit.capacitor.value(width, length, corner=None)` | farads of one capacitor, sides in um |
| `kit.capacitor.side_for(farads, corner=None)` | side in um of the square capacitor of that value |
| `kit.device(name).avt` | Pelgrom VT coefficient of one device in V um |
| `kit.section(corner, mismatch=True)` | library section of a process corner with the kit's mismatch models on |
| `kit.passive_libraries(res, cap)` | the (library, section) pairs that a deck loads for its passive corners |
| `kit.passive_instance(kind, width, length)` | subcircuit name and size parameters of a `res` or `cap` instance |
| `kit.vt_coefficient(name)` | the VT coefficient read from the kit's model text, as (parameter, V um) |

A corner is `None`, `typ`, `typical` or a name of the locked limits, which are `high` and `low` on SKY130 and `wcs` and `bcs` on SG13G2. Any other name raises `DesignError` with the list of known corners. The unit's resistance is `ohms` times the corner factor times 1 + tc1 (T - tnom) + tc2 (T - tnom)^2. The capacitance is the corner factor times area W L plus perimeter 2 (W + L). `side_for` solves that equation for a square, so the perimeter term is included. A capacitor larger than `max_side` has to be split into devices of at most that side by the caller.

## Keys of the kit description

Each passive device has a table `[passives.res]` or `[passives.cap]` with its `library` and a library section for each corner name. `typ` is required. The sub-table `device` describes the device and `factors` gives each other corner's value against typical. A loader finds a missing or garbled key, a factor without a section and a section without a factor, and stops with `DesignError`.

| key | table | meaning |
|---|---|---|
| name | passives.res.device, passives.cap.device | the kit's subcircuit |
| instance | passives.res.device, passives.cap.device | its size parameters, `w={width} l={length}` unless given |
| width, length | passives.res.device | unit size in um |
| ohms | passives.res.device | unit resistance at typical and tnom |
| tc1, tc2, tnom | passives.res.device | the body's temperature coefficients in 1/K and 1/K^2, and their reference temperature in C, from the model card |
| area, perimeter | passives.cap.device | capacitance densities at typical in F/um^2 and F/um |
| min_side, max_side | passives.cap.device | the kit's least and largest side in um, optional |
| CORNER | passives.res.factors, passives.cap.factors | value at that corner against typical |
| avt | device.NAME | VT mismatch of one device in V um, so that sigma(VT) = avt / sqrt(W L) |
| models, parameters | mismatch | the model file whose delvto carries the VT mismatch term, and the file that sets its coefficient |
| CORNER | mismatch.sections | library section of each process corner with the mismatch models on |

## Measured values

Every figure below comes from the runs of `tests/test_passives.py`, one folder a run under `build/tests/passives`. `KIT_typ`, `KIT_high` and so on hold the passive corners, and `KIT_mismatch` holds 40 matched pairs of W/L = 5/2 of each MOS device at tt with seed 1.

| value | SKY130 | SG13G2 | made by |
|---|---|---|---|
| resistor unit | sky130_fd_pr__res_xhigh_po_1p41, L = 67.665 um | rppd, W = 1 um, L = 388.955 um | sized in ngspice at typical and 27 C |
| ohms | 99997 at 25 C | 99999 at 27 C | operating point in `KIT_typ` at tnom |
| resistor factor, high or wcs | 1.14996 | 1.09993 | operating point in `KIT_high`, `KIT_wcs` |
| resistor factor, low or bcs | 0.85003 | 0.90007 | operating point in `KIT_low`, `KIT_bcs` |
| tc1, tc2 | -2.47e-3, 2.7e-6 | 170e-6, 0.4e-6 | model card |
| tnom | 25 C | 27 C | model card |
| unit at 85 C against 27 C in ngspice | 0.99990 (tc1 and tc2 give 0.86579) | 1.01116 (tc1 and tc2 give 1.01121) | operating points in `KIT_typ` |
| .noise at 100 kHz against 4kTR | 0.037 at 27 C, 0.036 at 85 C | 1.000 at both | `.noise` in `KIT_typ` |
| MIM capacitor | sky130_fd_pr__cap_mim_m3_1 | cap_cmim | |
| area density | 2.0e-15 F/um^2 | 1.5e-15 F/um^2 | AC in `KIT_typ`, squares of 10 um and the largest side |
| perimeter density | 1.515e-16 F/um | 4.0e-17 F/um | the same |
| capacitor factor, high or wcs | 1.11485 | 1.1 | AC in `KIT_high`, `KIT_wcs`, area density against typical |
| capacitor factor, low or bcs | 0.89006 | 0.9 | AC in `KIT_low`, `KIT_bcs` |
| least and largest side | 2 and 30 um | 1.14 and 75 um | SKY130 Magic device generator, SG13G2 DRC rules MIM.a and MIM.g |
| avt of the NMOS, kit and sampled | 8.2 and 9.80 mV um | 7.0 and 8.06 mV um | model text, `KIT_mismatch` |
| avt of the PMOS, kit and sampled | 12.0 and 12.93 mV um | 4.5 and 4.44 mV um | model text, `KIT_mismatch` |

The sampled avt is sigma(delta VT) times sqrt(W L / 2), with VT the model's own threshold at VGS = VDS = 1.2 V. The test holds it within 25 % of the kit value. Forty pairs give sigma to about 11 %, so a sample 20 % off is no sign of a wrong coefficient.

## The SKY130 resistor in ngspice

The kit's ngspice model builds the body of res_xhigh_po as a behavioural resistor. That element ignores tc1 and tc2 and has no thermal noise, so only the two heads of about 68 Ohm each carry noise. The unit's .noise is 1.5 nV/rtHz where 4kTR gives 40.7 nV/rtHz, and its resistance does not move with temperature. `kit.resistor.value` applies the model card's tc1 and tc2 all the same, and a noise bench must inject the unit's thermal noise itself. The test asserts this deficiency, so that a kit release that mends it is noticed.

The model also makes tc1 follow the sheet resistance, -2.62e-3 at high and -2.32e-3 at low. The kit description keeps the typical tc1, which puts a unit at low and 85 C 1 % under the model card's value.

SG13G2's rppd is the R3_CMC model through OSDI. It has the full 4kTR noise in ngspice and follows its tc1 and tc2 about 27 C. Its contacts, 70 Ohm of the unit, take their own tc1 of -950e-6.

## The SKY130 capacitor corners

At the high and low corners SKY130 moves the plate edge of the MIM by 95 nm besides the area density. A single factor therefore holds within 1 % only for sides of 20 um and more. A 10 um capacitor lies about 2 % beyond its factor. SG13G2 keeps the perimeter density at every corner, and its factor holds at every size.

## SKY130 corner sections

The SKY130 sections `hh` and `ll` hold tt transistors with high or low resistors and capacitors both. A deck cannot load one of them beside a process section such as `ss`. ngspice warns of every model defined twice and then stops with the fatal error `Cannot compute substitute`. A bench at ss with high passives has to build that corner from the files the sections include.
