# Hand sizing of the port arrays

The NMOS and PMOS port arrays, cfia_quad_n and cfia_quad_p, first carried hand sizes from single-device ngspice runs. `sahel size` now writes their sizes into `design/cfia_sky130.toml` from the lookup tables (`doc/sizing.md`). This note keeps the study that set the hand sizes and measured the handover, tells you which ngspice run gave each figure, and says what the study leaves out. Every figure of the full study below comes from one run on the tool machine, made with the command in the next section, and the array figures from the two commands in the section Port devices at the array sizes. The run names are the run folders that the study writes.

## Running the study

The study is `benches/device/hand_sizing.py`. It writes its decks from the templates beside it and runs them through the run layer (ngspice runs, section Running decks), each deck in its own folder with the kit's init file, one ngspice thread and a fixed seed. The devices, library sections, instance lines and model values come from the kit description, and each model value is the kit's recipe, as in the schematic check.

```
.venv/bin/python benches/device/hand_sizing.py --workers 4
```

| option | meaning |
|---|---|
| --kit K | kit description `kits/K.toml`, default sky130 |
| --arrays | run only the port devices at the sizes of the SKY130 arrays (see Port devices at the array sizes below) |
| --runs DIR | folder of the run folders, outside the repository or under `build/`, default `build/hand_sizing/K/runs` |
| --workers N | ngspice runs at once, default one a usable core |

The full study runs on SKY130 only. Its candidate sizes, its native NMOS and its pair sweeps are SKY130's, so on another kit it stops with `FAILED` before any run. It prints each run as it finishes and writes the full tables to `build/hand_sizing/sky130/results.md`. The study stops with `FAILED` and the run folder's name when a run fails (ngspice runs, section Failures), and when the kit model text has no mismatch coefficient.

The last run of the command above on the tool machine took 79 s for 78 ngspice runs with four workers. Each stage is one pool.

| stage | deck | runs | wall time (s) | run names | what it gives |
|---|---|---|---|---|---|
| 1 | device_point.spice | 26 | 25 | device_nmos_w40_l1_tt27 to device_pmos_w96_l2_ff85 | operating point and gate-referred noise of one device at 25 uA and 50 uA, VDS = 1.0 V |
| 2 | unit_split.spice | 2 | 4 | split_nmos_tt27, split_pmos_tt27 | drain current of each candidate drawn whole and as four units of W/4 at two finger counts |
| 3 | device_point.spice, pair_sweep.spice | 10 | 12 | device_*_units4_nf2, pair_tt27, pair_ff85, pair_ss_cold | the chosen sizes in array form, the native NMOS at the same size, and NMOS, PMOS and native pairs swept over the common mode |
| 4 | port_mismatch.spice | 40 | 38 | mismatch_ss_cold_seed1 to mismatch_ss_cold_seed40 | both ports in array form with the kit's mismatch models at ss_cold, seeds 1 to 40 |

The corners are tt27 (tt, 27 C, 3.3 V), ff85 (ff, 85 C, 3.6 V) and ss_cold (ss, -40 C, 3.0 V). That run gave every figure of this note as it stood before the study moved to the run layer. Only the CGG column of the report moved, because it now takes the kit's recipe, which adds the overlap capacitances. No figure here uses CGG.

## Hand sizes

These sizes stood in the design point until the sizing tool replaced them.

Each port device carries 25 uA, half of a 50 uA tail, when both pairs conduct. The plan gives the two ports 15 nV/rtHz of the noise row at 100 kHz. The study holds the ports to that figure at ff85 with both pairs on, because the noise row is measured at VDD/2, and picks the pair of sizes with the least gate area that meets it.

| array | device | W/L (um) | units | fingers a unit | gate area a device (um2) | run |
|---|---|---|---|---|---|---|
| cfia_quad_n | sky130_fd_pr__nfet_g5v0d10v5 | 128/2 | 4 of 32/2 | 2 | 256 | device_nmos_w128_l2_ff85_units4_nf2 |
| cfia_quad_p | sky130_fd_pr__pfet_g5v0d10v5 | 96/2 | 4 of 24/2 | 2 | 192 | device_pmos_w96_l2_ff85_units4_nf2 |

The noise of both ports at ff85 and 100 kHz, in array form, is as follows.

| pairs that conduct | input noise of both ports (nV/rtHz) |
|---|---|
| NMOS and PMOS, 25 uA a device | 14.69 |
| NMOS alone, 50 uA a device | 20.81 |
| PMOS alone, 50 uA a device | 13.63 |

Flicker noise dominates the NMOS pairs at 100 kHz. The NMOS pairs alone come under 15 nV/rtHz at ff85 only from 384/2 (14.36 nV/rtHz, run device_nmos_w384_l2_ff85), at three times the gate area of the chosen NMOS device. The part of the common-mode range where only the NMOS pairs conduct is therefore noisier than the ports' share at VDD/2. The noise row is measured at VDD/2 and is not affected.

The reference point of the plan is reproduced. A 40/1 device at 50 uA and tt gives gm/ID 12.3 and 22.47 nV/rtHz for the NMOS (device_nmos_w40_l1_tt27) and 8.4 and 9.51 nV/rtHz for the PMOS (device_pmos_w40_l1_tt27), against 12.4, 23, 8.6 and 9.5 in the plan.

## Unit split

The layout draws each device as four units. Stage 2 compares the drain current of the split form with one single-finger device at the same gate voltage (runs split_nmos_tt27 and split_pmos_tt27).

| device | form | current against one finger (%) |
|---|---|---|
| NMOS 128/2 | 4 units of 32/2, nf=2 | +0.34 |
| PMOS 96/2 | 4 units of 24/2, nf=2 | +1.14 |

The PMOS split gives the same current as one whole device of eight fingers, so the difference comes from the finger count in the kit model and not from the split into units. The netlist and the layout use the same units and fingers, and LVS compares them.

## Handover between the NMOS and PMOS pairs

Stage 3 sweeps a plain complementary pair with 50 uA mirror tails over the common mode (runs pair_tt27, pair_ff85, pair_ss_cold). The PMOS well sits on VDD, as in cfia_quad_p. Here fN is the NMOS share of the pair gm.

| run | fN at VDD/2 | dfN/dVCM at VDD/2 (1/V) | greatest dfN/dVCM in VDD/2 +- 0.45 V (1/V) | gmN + gmP greatest over least in that window |
|---|---|---|---|---|
| pair_tt27 | 0.62 | 0.04 | 0.71 at 2.10 V | 1.17 |
| pair_ff85 | 0.60 | 0.02 | 0.18 at 2.25 V | 1.02 |
| pair_ss_cold | 0.67 | 0.35 | 1.09 at 1.78 V | 1.46 |

At ss_cold the PMOS pair turns off between 1.5 V and 1.9 V, so the handover sits inside the port's common-mode swing. The plain pair misses the flatness of 1.1 that the plan asks of cfia_port, which steers its tails for that reason (the port guide, `doc/port.md`).

## Mismatch and CMRR at ss_cold

When fN moves with the common mode, the difference of the NMOS and PMOS pair offsets appears as an input offset that moves with the common mode, and that is a CMRR. Stage 4 samples this at ss_cold with the kit's mismatch models, 40 fixed seeds, both ports and each device as its four units (runs mismatch_ss_cold_seed1 to mismatch_ss_cold_seed40). The offset is V(INP) - V(FBP) less V(INN) - V(FBN) at which both ports balance, and its slope is taken over +- 50 mV of common mode. The figure leaves out every other cause of CMRR, so the whole amplifier can only be worse.

| figure | value |
|---|---|
| offset sigma at VDD/2 | 1.065 mV |
| rms slope of the offset at VDD/2 | 0.635 mV/V |
| the same from the Pelgrom coefficients, dfN/dVCM times 2.01 mV | 0.710 mV/V |
| least CMRR at VDD/2 (seed 8) | 54.7 dB |
| least CMRR in VDD/2 +- 0.45 V (seed 8) | 45.0 dB |
| samples that reach 70 dB at VDD/2 | 17 of 40 |

The Pelgrom estimate uses the VT coefficients that the study reads from the kit model text, 8.2 mV um for the NMOS and 12.0 mV um for the PMOS. It agrees with the sampled slope within 12 %. The plain complementary port fails the cmrr row at ss_cold by about 15 dB. cfia_port moves the handover below VDD/2, and its samples at ss_cold reach 109.8 dB or more at VDD/2 (the port guide, `doc/port.md`).

## Native NMOS as the candidate fix

The kit's native device sky130_fd_pr__nfet_05v0_nvt, at the NMOS size of 128/2, conducts over nearly the whole range alone (runs device_native_w128_l2_*_units4_nf2 and the native pair of the pair sweeps).

| run | tail saturated above (V) | native pair saturated below (V) | pair gm greatest over least in VDD/2 +- 0.45 V |
|---|---|---|---|
| pair_tt27 | 0.46 | 2.96 | 1.024 |
| pair_ff85 | 0.43 | 3.22 | 1.020 |
| pair_ss_cold | 0.48 | 2.70 | 1.029 |

At ff85 and 50 uA a native device gives 7.26 nV/rtHz at 100 kHz, so native pairs alone would give both ports about 14.5 nV/rtHz. A port of native NMOS pairs with PMOS pairs that take over only below about 0.5 V would move the handover out of the window at all three corners. The study reads a VT coefficient of 6.0 mV um for the native device, but the kit's native model takes it from the parameter of sky130_fd_pr__nfet_01v8_nat, so treat that figure with care. cfia_port took another way. It keeps the nfet_g5v0d10v5 pairs and steers the tail to them above a threshold below the window, because the plan allows only the four MOS devices that both kits have (the port guide, `doc/port.md`).

## Port devices at the array sizes

`--arrays` runs only the device bench, on the kit's NMOS and PMOS port devices drawn as the SKY130 arrays cfia_quad_n and cfia_quad_p are. Both arrays are W/L = 1024/1 as 16 units of 64/1 with 16 fingers each, read from `[quad_n]` and `[quad_p]` of the SKY130 design point. Each device runs at tt, 27 C, at ss, -40 C and at ff, 85 C, with VDS = 1.0 V and source and body at ground. The supply of each corner, 3.3 V, 3.0 V and 3.6 V, does not enter the bench. The PMOS rows give VSG and the magnitude of VTH, and the noise is referred to the gate. The command writes the table to `build/hand_sizing/K/arrays.md`.

```
.venv/bin/python benches/device/hand_sizing.py --arrays --kit sky130 --workers 4
.venv/bin/python benches/device/hand_sizing.py --arrays --kit sg13g2 --workers 4
```

The last runs on the tool machine took 8 s on SKY130 and 1 s on SG13G2, six ngspice runs each with four workers. The run names are the folders under `build/hand_sizing/sky130/runs` and `build/hand_sizing/sg13g2/runs`.

The figures of both kits stand side by side in the generator guide (Generators, section Port devices on both kits), where the SG13G2 ports are sized from them.

## What the study does not cover

- The device bench ties source and body together. The PMOS figures of stages 1 and 2 therefore leave out the body effect of the VDD well, about 0.5 V to 0.7 V of source-body voltage at VDD/2. The pair sweeps and the mismatch samples include it.
- Noise is studied at ff85 only, and only for the port devices. The folded-cascode sources, the tails and the feedback network are left to the sizing tool.
- The mismatch samples cover ss_cold only. The other corners were not sampled.
- No figure here comes from the extracted layout.
