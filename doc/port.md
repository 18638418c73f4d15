# CFIA ports

Each input port of the CFIA is a complementary transconductor. An NMOS pair and a PMOS pair share their gates, and a steering pair hands the port's tail current to the NMOS pair above a threshold THR and to the PMOS pair below it. THR follows the NMOS pair's headroom and sits between 0.40 V and 0.84 V below VDD/2 at the five corners, so only the NMOS pairs conduct at VDD/2 and over most of the common-mode swing of a full-scale signal. The NMOS to PMOS handover happens below the swing, except at ss_cold, where THR lies 0.05 V inside its lower edge. This guide describes the cells, tells you how to run their benches and gives the figures of the last runs.

## Cells

The pair devices of both ports live in the port arrays cfia_quad_n and cfia_quad_p, which the layout draws as common-centroid arrays (README, section Port arrays). Two generated cells hold the rest.

| cell | contents |
|---|---|
| cfia_port | one port's NMOS and PMOS tails, its steering pair and mirrors, and its power-down clamps |
| cfia_threshold | the threshold THR of both ports, an NMOS replica of the port device over a triode drop |

The steering tail is a PMOS mirror of the reference diode that PB comes from, at a tenth of the port's tail current. The steering pair is PMOS. An input device with its gate on IN forms one side and a reference device of the same size, with its gate on THR, the other. Above THR the reference side takes the steering current into the NMOS diode GN, which the NMOS tail mirrors 1:10. Below THR the input side takes it into an NMOS 1:1 mirror that feeds the PMOS diode GP, which the PMOS tail mirrors 1:10. A switch in the 100 uA tail itself would spend each port's current twice, as the design review found (Design review of the CFIA plan, finding 12).

The steering sees the port's input alone. In the closed core the feedback node's common mode is the outputs' common mode, which the common-mode loop sets, and the tails of the ports, of the common-mode sense pairs and of the folding copies all follow GN and GP. A steering device on the feedback node would let the outputs' common mode move that split whenever the input common mode lies near THR, which closes a second loop around the common-mode loop and sets it oscillating.

cfia_threshold runs a PMOS source from PB into a diode-connected NMOS at the port device's current density. A long NMOS in triode, L = 20 um with its gate on THR, carries that replica above VSS. THR is thus one port VGS above a drop that stands for the tail's saturation voltage, and it follows the NMOS pair's headroom over process and temperature. Every device is one of the kit's four MOS devices, so the same cells serve SKY130 and SG13G2.

### Ports of cfia_port

| port | function |
|---|---|
| IN | the port's input, on the gates of the input steering device. The pair devices of IN and of the feedback node FB live in the arrays |
| TAIL_N, TAIL_P | the tails, tied to A_TAIL_N or B_TAIL_N of cfia_quad_n and A_TAIL_P or B_TAIL_P of cfia_quad_p |
| GN, GP | gates of the NMOS and PMOS steering mirrors, from which the folding stage will copy the tail currents |
| THR | the threshold from cfia_threshold |
| PB | gate of the PMOS reference diode in cfia_bias, 1 uA a unit |
| PD, PDB | power-down, asserted high on PD and low on PDB |
| VDD, VSS | supply |

cfia_threshold has the ports THR, PB, PD, VDD and VSS.

### Power-down

Asserting PD pulls GN and the conversion mirror's gate to VSS and GP and PB to VDD, which stops both tails and the steering pair, and pulls THR to VSS. Each clamp is off in normal operation, so no switch sits fully on in the signal path.

### Sizes

`sahel size` writes the unit counts into the `[port]` table of the design point (the sizing guide, `doc/sizing.md`), and `sahel netlist` writes both cells through `generators/cfia_port.py`. Every device repeats one table unit, two fingers of 4 um.

| device | SKY130 units | SG13G2 units | L (um) |
|---|---|---|---|
| NMOS tail, NMOS steering diode | 20, 2 | 20, 2 | 4 |
| PMOS tail, PMOS steering diode | 50, 5 | 40, 4 | 4 |
| steering tail | 10 | 5 | 4 |
| input steering device | 4 | 4 | 1 |
| reference steering device | 4 | 4 | 1 |
| conversion mirror, each side | 1 | 1 | 4 |
| replica source, replica, triode drop | 1, 3, 1 | 1, 1, 1 | 4, 1, 20 |
| power-down clamps, each | 1 | 1 | 1 |

## Running the benches

`sahel port` builds the benches from the committed design point and the generated netlists, and runs them through the run layer (ngspice runs). Each run folder holds the deck as run, with the kit's init file, so you can run any deck again by hand with `ngspice -b port.spice` in its folder.

```
sahel port --kit sky130
sahel port --kit sg13g2 --report
sahel port --kit sky130 --crossings
```

| option | meaning |
|---|---|
| --kit K | kit description `kits/K.toml` |
| --runs DIR | folder of the run folders, default `build/port/K` |
| --workers N | ngspice runs at once, default one a usable core |
| --samples N | mismatch samples a corner, default 40 |
| --report | run tt, ss_cold and ff_hot and report the figures without holding them to the bounds |
| --crossings | run the whole bench at the crossings of the plan instead of the locked corners |

Every deck holds both ports with their cells and one cfia_threshold, from the template `benches/port/port.spice`. An ideal 10 uA source into a diode of ten kit PMOS units, on a supply of its own, stands in for cfia_bias and gives PB. The drains of the pairs sit on ideal sources at the folding-node voltages of the design point.

| bench | runs | what it gives |
|---|---|---|
| gm sweep | sweep_CORNER, the four gates together from 0.3 V to VDD - 0.3 V in 10 mV steps | fN and dfN/dVCM at VDD/2, Gm_A + Gm_B over VDD/2 +- 0.45 V, the gm at both edges, THR and the current |
| PMOS match | match_tt, THR held at VDD, which hands the whole tail to the PMOS pairs | PMOS pair gm at the full tail against the NMOS pair's at VDD/2 |
| noise | noise_CORNER at VDD/2 and 100 kHz, INP driven, a noiseless source summing the drain currents as the folded cascode does | input noise of both ports |
| mismatch | mismatch_CORNER_seedN, one deck a sample with the kit's mismatch models and seed N | the offset of port A less port B along the common mode, and the CMRR from its slope at VDD/2 |

Gm_A + Gm_B is taken with port A at VDD/2 + x and port B at VDD/2 - x, as a full-scale signal moves them. The offset of a port is its pairs' gm-weighted offset, and the CMRR is 20 log of one over the slope of the offset difference, a secant over +- 50 mV at VDD/2. The current of both ports is the supply current without the bench's reference, plus the NMOS drain currents, which come from the folding sources in the core.

The command prints a line for each figure and corner, then the worst of each figure, and exits with 1 when a bound is missed. With `--report` it exits with 0.

### One sample a deck

The plan asked for the 40 samples of a corner in one deck, so that the models load once. With SKY130's mismatch models, the set-up time of ngspice grows faster than the number of instances. On the netlists of the first design attempt, one sample of the two ports ran in 7.2 s, two in 12.7 s, four in 29 s and eight in 147 s, all at tt. A deck of 40 samples at ss_cold had not finished after 30 minutes and held 8 GB, and was stopped. The bench therefore runs one sample a deck, and the run layer spreads them over the cores. The test of the draws keeps a two-sample deck, which shows that two instances of one deck draw different mismatch.

## Bounds

These are the plan's bounds of the port, held on SKY130 at each corner of the locked limits on the schematic.

| figure | bound | corners |
|---|---|---|
| NMOS share of the port gm, dfN/dVCM at VDD/2 | at most 0.05 per volt | all five |
| Gm_A + Gm_B over VDD/2 +- 0.45 V, greatest over least | at most 1.1 | all five |
| port gm at 0.3 V and at VDD - 0.3 V against VDD/2 | at least 0.5 | all five |
| input noise of both ports at VDD/2 and 100 kHz | at most 15 nV/rtHz | ff_hot |
| CMRR of both ports at VDD/2, every one of 40 samples | at least 70 dB | tt, ss_cold, ff_hot |
| PMOS pair gm at the full tail against the NMOS pair's | within 5 % | tt |
| current of both ports with their steering pairs and threshold | at most 230 uA | the 3.6 V corners |

`tests/test_port.py` runs the SKY130 bench in CI and holds each bound. A bound that is not met would stand in `signoff/pending` as a row `sahel:miss:port_FIGURE`, which turns its test into a strict expected failure. No such row stands today.

## Figures on SKY130

These come from the run of `tests/test_port.py` on the tool machine, with the run folders in `build/tests/port/sky130`. The least CMRR names its sample. The window CMRR is the least over VDD/2 +- 0.45 V and is reported, not bound.

| corner | THR (V) | fN at VDD/2 | dfN/dVCM (1/V) | Gm_A + Gm_B flatness | edge gm | noise (nV/rtHz) | least CMRR at VDD/2 (dB) | least window CMRR (dB) | offset sigma (mV) | current at VDD/2 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.025 | 1.0000 | 2.1e-5 | 1.006 | 1.082 | | 112.6, seed 14 | 56.6 | 0.441 | 218.5 |
| ss_cold | 1.096 | 1.0000 | 7.7e-4 | 1.016 | 1.032 | | 109.8, seed 14 | 43.2 | 0.440 | 213.0 |
| ss_hot | 1.003 | 0.9999 | 3.0e-3 | 1.019 | 1.080 | | | | | 217.1 |
| ff_cold | 1.054 | 1.0000 | 1.3e-6 | 1.007 | 1.031 | | | | | 219.3 |
| ff_hot | 0.960 | 1.0000 | 1.1e-6 | 1.005 | 1.077 | 12.95 | 117.2, seed 14 | 88.6 | 0.442 | 222.5 |

The PMOS pairs at the full tail give 1.9 % less gm than the NMOS pairs at tt (run match_tt). Every bound is met at every corner. The current at 0.3 V, where the conversion mirrors carry the steering current, is 246.3 uA at tt and 251.4 uA at ff_hot, and is not bound.

The window CMRR is the weak point. At ss_cold THR lies at 1.096 V, inside the window, whose low edge is 1.05 V, as the plan places it. Near that edge the PMOS pairs carry part of the tail, and the difference of the NMOS and PMOS pair offsets moves with the common mode there. At tt the edge is 0.175 V above THR, and the residual PMOS share still gives 56.6 dB. A port whose common mode reaches that edge at full scale therefore has a common-mode-dependent offset of up to about 7 mV/V in the worst sample. The ports alone meet the bound at VDD/2, but the whole core fails the cmrr row (`signoff/pending`). Whether the THD at ss_cold feels this is a question for the THD bench of the whole core.

## Crossings

The plan asks for the shortest bench of a block to run once at the crossings that the ranges allow. The whole port bench ran at eleven crossings on SKY130 with `sahel port --kit sky130 --crossings`, outside CI, with the run folders in `build/port/sky130_crossings`. Each crossing names its process, its temperature, cold at -40 C and hot at 85 C, and its supply. The passive corners do not enter the port. Every bound is met at every crossing, so no crossing becomes a row.

| crossing | THR (V) | dfN/dVCM (1/V) | flatness | edge gm | noise (nV/rtHz) | least CMRR at VDD/2 (dB) | least window CMRR (dB) | current at VDD/2 (uA) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | 1.097 | 1.4e-6 | 1.009 | 1.026 | 9.69 | 110.2 | 77.3 | 218.0 |
| ff_hot_3v0 | 0.958 | 1.1e-3 | 1.011 | 1.077 | 13.06 | 113.0 | 47.5 | 218.9 |
| tt_3v6 | 1.026 | 1.7e-6 | 1.006 | 1.082 | 11.47 | 113.5 | 83.7 | 220.4 |
| sf_cold_3v0 | 1.029 | 9.6e-5 | 1.008 | 1.016 | 9.75 | 108.8 | 43.3 | 213.8 |
| sf_cold_3v6 | 1.030 | 5.9e-7 | 1.006 | 1.014 | 9.68 | 110.3 | 95.4 | 218.4 |
| sf_hot_3v0 | 0.935 | 7.1e-4 | 1.006 | 1.075 | 13.06 | 115.7 | 49.2 | 217.8 |
| sf_hot_3v6 | 0.936 | 1.1e-6 | 1.004 | 1.075 | 12.95 | 117.4 | 92.7 | 221.5 |
| fs_cold_3v0 | 1.121 | 1.5e-3 | 1.025 | 1.052 | 9.78 | 106.9 | 43.4 | 213.8 |
| fs_cold_3v6 | 1.122 | 1.4e-6 | 1.010 | 1.044 | 9.70 | 110.0 | 71.4 | 218.9 |
| fs_hot_3v0 | 1.027 | 4.6e-3 | 1.028 | 1.083 | 13.10 | 102.3 | 45.3 | 218.1 |
| fs_hot_3v6 | 1.029 | 5.8e-6 | 1.006 | 1.081 | 12.98 | 117.1 | 76.3 | 222.0 |

At every crossing at 3.0 V the window CMRR falls to between 43.3 and 49.2 dB, because THR lies inside the window or within 0.12 V below its low edge of 1.05 V, as at ss_cold. At 3.6 V the window moves up by 0.3 V and the figure stays at 71 dB or more.

## Figures on SG13G2

SG13G2 runs the same cells with its own design point, whose tails carry 40 uA. Its figures are reported, not bound, from the run of `sahel port --kit sg13g2 --report` with the run folders in `build/port/sg13g2`.

| corner | THR (V) | dfN/dVCM (1/V) | flatness | edge gm | noise (nV/rtHz) | least CMRR at VDD/2 (dB) | least window CMRR (dB) | offset sigma (mV) | current at VDD/2 (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.814 | 2.1e-8 | 1.004 | 1.034 | 11.96 | 76.5, seed 21 | 75.4 | 0.833 | 89.3 |
| ss_cold | 0.901 | 6.2e-8 | 1.004 | 1.032 | 10.13 | 75.6, seed 21 | 55.4 | 0.831 | 88.4 |
| ff_hot | 0.726 | 8.5e-6 | 1.003 | 1.035 | 13.43 | 77.5, seed 21 | 76.6 | 0.837 | 90.0 |

The PMOS match at tt is 0.17 %. The CMRR at VDD/2 is some 35 dB below SKY130's, although fN is 1.0000 at every corner, so the handover does not cause it. The cause was not studied. The same sample, seed 21, is the least at every corner.

## Design attempts

| attempt | change | run | result |
|---|---|---|---|
| 1 | tails at L = 2 um, a 5 uA replica over a triode drop of L = 4 um | the gm sweeps at all five corners, match_tt and noise_ff_hot on the first generated netlists, without the mismatch samples | the current missed with 234.6 uA at ff_hot against 230 uA, and every other figure of those runs was met. The NMOS tails carried 103.8 uA each, because their drain-source voltage at VDD/2 and 3.6 V exceeds the diode's |
| 2 | tails at L = 4 um, a 1 uA replica over a triode drop of L = 20 um | sahel port and tests/test_port.py on the committed netlists | every figure met, 222.5 uA at ff_hot |

## What was not run

- The noise bench runs at ff_hot only on SKY130. The noise of the other corners was not simulated for the bound.
- The mismatch samples cover tt, ss_cold and ff_hot, as the plan asks. ss_hot and ff_cold were not sampled.
- cfia_port and cfia_threshold have no layout yet. Their figures come from the schematic, and the benches reach only ports of the cells.
- The bench leaves out everything that the folding stage and the common-mode loop add to the CMRR.
