# Schematic check of the predictions

A design point written by `sahel size` holds, beside the sizes, what the hand equations predict for four small testbenches at tt. These are the `[prediction.*]` tables, taken at process tt, 27 C, VDD = 3.3 V and VCM = VDD/2. `sahel check` builds each testbench from the design point's devices, runs it in ngspice on the schematic and holds each predicted figure to the ngspice figure. A figure passes when the prediction divided by the ngspice figure lies between 0.8 and 1.2, so that a factor of 2 anywhere in the equations shows at once. The gain error has a band of its own, 0.8 to 1.25.

## Running the check

Run the check on the committed design point of a kit, or on another design point with its runs in a folder of your choice.

```
sahel check --kit sky130
sahel check --kit sg13g2 --design design/cfia_sg13g2.toml --runs /tmp/check_sg13g2
```

| option | meaning |
|---|---|
| --kit K | kit description `kits/K.toml` |
| --design FILE | design point, default `design/cfia_K.toml` |
| --runs DIR | folder of the run folders, default `build/check/K` |

The command renders the four decks from the Jinja2 templates in `benches/predict/` and runs them side by side through the run layer (ngspice runs), the loop bench first, as it runs longest. It then runs the gain, loop and noise decks of the whole core at the prediction corner on the generated netlists (section Whole core). Each run has its own folder under the runs folder with the kit's ngspice init file, one ngspice thread and seed 1. The decks load the kit's library section of the prediction corner's process and take `.temp` from the prediction corner. The command prints a line as each run ends, then a row for each figure with the prediction, the ngspice figure and their ratio. Rows marked `shown` are operating-point values printed beside the value the tool expects, to help you find a cause, and are not judged.

The command exits with 1 when a ratio lies outside the band, when the loop testbench misses one of its operating-point conditions, or when a run fails. A run fails when ngspice exits with an error, when its log stops before the end marker, or when a figure is missing from it or does not parse (ngspice runs, section Failures). The first run that fails stops the others, and the report then judges no figure. The message names the run folder, where you find the deck and `ngspice.log`.

## Testbenches

Every device is built from the design point's `[device.ROLE]` table as that many table units, each a separate instance of two 4 um fingers, as in the lookup tables. The sources, controlled sources, resistors and capacitors of the testbenches are ideal.

| testbench | template | compared | shown |
|---|---|---|---|
| gm | `gm.spice.j2` | gm of one port_n device | drain current and VGS |
| port_noise | `port_noise.spice.j2` | input-referred noise density of port A | folding nodes and tail node |
| network_noise | `network_noise.spice.j2` | noise density between FBP and FBN | |
| loop | `loop.spice.j2` | dc_gain, ugf and phase_margin of the loop gain, the closed-loop gain and its gain error | node voltages, port device currents and the gm of A_in and B_fb |

### gm

The port_n device sits with its drain and source on ideal sources at the VDS and VSB of `[prediction.gm]`. A behavioural source drives the gate from the error between the drain current and the design current, which sets the current to within a part in 1e4. Its drive saturates at VDD either side of the source, because an unlimited drive once settled on SG13G2 with the gate at some 18 kV, where the model passes a quarter of the design current. An inductor closes that loop at DC and opens it for AC, where a capacitor drives the gate, so gm is the drain current per volt of gate at 1 kHz.

### port_noise

Port A stands alone. A_in and A_fb share an ideal tail current, A_in drains into the PMOS-side folding node P and A_fb into the same node N of the other half. Each half has its fold_p source, a PMOS cascode into a node X held by an ideal source at `hold`, an NMOS cascode from X and a fold_n sink. The output is the difference of the two hold currents, and `.noise` refers it to the AC source on A_in's gate at `frequency`.

### network_noise

The bypassed divider runs from OUTP to FBP through R2 with C2 across it and from FBP to the floating midpoint FBM through R1 with C1, and the same on the N side. OUTP and OUTN are at AC ground and each feedback node carries `cp` to ground. The resistors are ideal on purpose, because the body of SKY130's res_xhigh_po has no thermal noise in ngspice (see `doc/kits.md`). This testbench is therefore a second simulation of the network noise equation, at `temperature`.

### loop

The test amplifier is one half of the core with the real load. Its nodes carry the following.

| node | what sits on it |
|---|---|
| P | drains of A_in and B_fb, fold_p, the mirror_p output and the PMOS cascode's source |
| TA, TB | the sources of A_in and B_fb, each on an ideal tail of half the port's tail current with a large capacitor |
| GMR | the mirror_p gate, driven by the output servo |
| N | drains of the two idle port_p devices, fold_n and the NMOS cascode's source |
| GP, GN | the cascode drains, joined by an ideal source of gate_p - gate_n, driving output_p and output_n |
| O | the output devices, the load resistance and capacitance, a Miller capacitor to P and one to N |
| FB | R2 with C2 from O, R1 with C1 to FBM at VCM, and the gates of one more port_n and port_p device |
| BG | the gates of B_fb and of the second idle port_p device |

A_in and B_fb each sit on an ideal tail current with a large capacitor to ground, so they carry the same current, as the two ports do in the balanced core. An ideal VCVS makes 2 VCM - v(FB) and stands for the other half, because FBN = -FBP for a differential signal. A Middlebrook voltage probe between that VCVS and BG breaks the loop for AC. The VCVS has no output impedance, so the loop gain is T = v(FB)/v(BG), positive at low frequency.

With both port devices on current sources, nothing in the differential path sets the DC level of the output. The common-mode loop's mirror does that in the core, and in the testbench a servo of 1000 V/V drives the mirror gate from VCM - v(O). The servo reaches the gate through 1 GH with 1 F to ground, which resonate at 5 uHz, so the servo is open from the first AC point on.

The testbench used to hold B_fb's source at an ideal voltage, which let the loop set B_fb's current. B_fb then carried 0.05 % (SKY130) and 0.20 % (SG13G2) less than A_in, and the gm ratio of the two, 1.00054 and 1.00168, raised the closed-loop gain above 2 by the general DDA gain (Gm_A/Gm_B)(1 + R2/R1). That term, not the equations, made the gain errors of +0.050 % and +0.168 % that ngspice gave against the tool's -0.0035 % and -0.001 %. The gm ratios come from a run of the old deck with the two gm values printed, and the DDA gain with them gives 2.00101 and 2.00335.

The first AC run sweeps T from 1 Hz to 1 GHz at 40 points a decade. dc_gain is |T| at 1 Hz, ugf is where |T| falls through 1, and phase_margin is 180 degrees plus the unwrapped phase of T there. The second AC run sets the probe to zero, which closes the loop, drives A_in's gate and gives the gain v(O)/v(A_in gate) at 1 kHz. The gain error is 1 - gain/(1 + R2/R1), with R1 and R2 of the deck. The gain agrees with 2 to five digits, so the check holds the gain error, which the tool writes as `gain_error` in `[prediction.loop]`.

The operating point must hold three conditions. The output must lie within 100 mV of VCM, every device must have VDS above VDSAT, read on one unit of each array, and A_in, B_fb and the NMOS gate load on FB must each carry their design current within 5 %. The gate load sits at the design tail voltage with its gate on FB, so its current tests the tables' VGS at the design current.

### Whole core

The last three comparisons hold the design point to the spec decks of `benches/cfia`, run at tt on the generated netlists of `cfia` exactly as `sahel cfia` and `signoff` run them (the core guide, `doc/core.md`). The decks run in `cfia/cfia_gain`, `cfia/cfia_loop` and `cfia/cfia_noise` under the runs folder, and only once the four small testbenches have run.

| row | predicted | measured |
|---|---|---|
| cfia_gain gain | `gain` of `[prediction.loop]` | the differential gain at 1 kHz |
| cfia_gain gain_error | `gain_error` of `[prediction.loop]` | `gain_error_pct` / 100 |
| cfia_loop dc_gain, ugf, phase_margin | the same keys of `[prediction.loop]` | `dc_gain`, `ugf_mhz`, `pm_deg` of the Tian probes |
| cfia_noise density | `vn_100khz_nv` of `[corner.tt]` | `vn_100khz_nv` |

The loop keys of `[prediction.loop]` are the sizing's half circuit, which the small loop testbench also holds. The whole core adds the common-mode loop, the steering and bias cells and the kit's resistor units. The gain error has the band 0.8 to 1.25 and the others 0.8 to 1.2.

## Measured figures

These figures come from the last run of `sahel check --kit sky130` and `sahel check --kit sg13g2` on the design points in `design/`, with the run folders in `build/check/sky130` and `build/check/sg13g2`. The ratio is the prediction divided by the ngspice figure.

| figure | SKY130 predicted | SKY130 ngspice | ratio | SG13G2 predicted | SG13G2 ngspice | ratio |
|---|---|---|---|---|---|---|
| gm (mS) | 0.9949 | 0.9932 | 1.002 | 0.6189 | 0.6199 | 0.998 |
| port_noise density (nV/rtHz) | 12.47 | 12.49 | 0.998 | 11.62 | 11.59 | 1.003 |
| network_noise density (nV/rtHz) | 10.44 | 10.44 | 1.000 | 12.35 | 12.35 | 1.000 |
| dc_gain | 2.005e5 | 2.021e5 | 0.992 | 3.945e5 | 4.119e5 | 0.958 |
| ugf (MHz) | 13.18 | 13.19 | 0.999 | 13.23 | 13.45 | 0.983 |
| phase_margin (deg) | 72.16 | 71.02 | 1.016 | 69.75 | 66.81 | 1.044 |
| gain | 1.99999 | 1.99999 | 1.000 | 1.99999 | 2.00000 | 1.000 |
| gain error (%) | 0.000499 | 0.000484 | 1.032 | 0.000254 | 0.000224 | 1.133 |
| whole core gain | 1.99999 | 2.0014 | 0.999 | 1.99999 | 2.00001 | 1.000 |
| whole core gain error (%) | 0.000499 | 0.0701 | 0.007, FAIL | 0.000254 | 0.00056 | 0.457, FAIL |
| whole core dc_gain | 2.005e5 | 2.175e5 | 0.922 | 3.945e5 | 4.119e5 | 0.958 |
| whole core ugf (MHz) | 13.18 | 13.31 | 0.990 | 13.23 | 14.29 | 0.926 |
| whole core phase_margin (deg) | 72.16 | 70.49 | 1.024 | 69.75 | 64.74 | 1.077 |
| whole core noise density (nV/rtHz) | 18.22 | 18.59 | 0.980 | 18.83 | 18.67 | 1.009 |

The phase margin depends on the port devices' drain-gate transcapacitance. The driven port device's gate reaches the folding node through it, which is a right-half-plane zero near the port's transit frequency. The tool takes it from the tables as CDG, so that a design with slow ports is not predicted a margin that it lacks.

On both kits the loop testbench's output sat at VCM to a tenth of a millivolt, and every device was in saturation, nearest the edge the folding source with 169 mV above VDSAT on SKY130 and 111 mV on SG13G2. A_in and B_fb carried their design current within 0.1 %. The gate load carried 0.10 % less than its design current on SKY130 and 2.0 % more on SG13G2.

Every kind of figure of the whole core lies within its band on both kits but the gain error, which the command reports as failing. The sizing's gain error is that of the balanced core, 1 + R2/R1 times T/(1 + T). The whole core's common-mode loop leaves the outputs' common mode 8.37 mV below the input's on SKY130 at tt, which unbalances the pairs of both ports, and the gain error then follows the ports' gm mismatch (the core guide, `doc/core.md`, section Figures of the whole core). `signoff/pending` keeps `sahel:predictions` for this kind, and the rows `sahel:miss:prediction_cfia_gain_error_sky130` and `sahel:miss:prediction_cfia_gain_error_sg13g2` mark its two test cases.

## Tests

`tests/test_predictions.py` runs the four testbenches once for each kit whose design point exists and holds every compared figure to its band. It recomputes the gain error a second way, from R1 and R2 as the rendered deck holds them, the ratio of the gm of A_in to that of B_fb and the measured DC loop gain through the general DDA gain, and holds the tool's, the recomputed and the ngspice gain errors to each other within 0.8 to 1.25. The loop bench prints that ratio less one, `gm_excess`, computed in ngspice, because each gm printed to six digits leaves the ratio uncertain by a part in 1e6, which is a fifth of the gain error at a loop gain of 2e5. The gains of the old testbench, 1.99993 against 2.00101, agree within 1 % but give gain errors of opposite sign, and a test shows that this comparison catches them. The operating-point test holds the three port currents within 5 %, and a current moved by 10 % must fail it. It also feeds the comparison ratios just inside and just outside each end of both bands, a missing figure, a deck that ngspice can't run, and a real log of each testbench cut just before its end marker, each of which must be caught.

The same file runs the whole-core decks at tt once for each kit, shared with `tests/test_cfia.py`, and holds each kind of whole-core figure to its band, one test case a kind and kit. It feeds the whole-core comparison a figure of each kind equal to its prediction in the deck's own unit, which must give a ratio of 1, figures just outside each band, and a figure missing from the deck or from the design point, each of which must be caught.

```
.venv/bin/python -m pytest tests/test_predictions.py -q
```
