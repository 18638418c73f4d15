# Lookup tables

The lookup tables hold every small-signal quantity of the core's four MOS devices over length and bias, at each corner and temperature of the specification. The sizing equations read them instead of running ngspice, so each table is built once from ngspice and then held to direct ngspice runs.

## Building the tables

`make design` builds the tables of both kits on their default grids into `build/lut/sky130` and `build/lut/sg13g2`. You can build one kit by hand.

```
sahel lut --kit sky130
sahel lut --kit sg13g2 --check
```

One batch is one ngspice run. It holds every length of one device at one corner and temperature, sweeps VGS and VDS at each VSB and runs the noise grid. The batches go through the run layer (ngspice runs), each in its own run folder under `build/lut/KIT/runs` with the kit's init file, one ngspice thread and seed 1. A pool of one worker a usable core runs them. Each worker reads its batch's raw files and deletes them, and the command prints a line as each batch finishes. The first batch that fails stops the build with its run folder's name. The tables are written only when every batch has been read in full. An old table in the folder is replaced only then.

| option | meaning |
|---|---|
| --kit K | kit description `kits/K.toml`; the made-up name nokit fails with the list of known kits |
| --grid FILE | a TOML file whose `[lut]` table replaces the kit's default grid |
| --out DIR | table folder, default `build/lut/K` |
| --runs DIR | folder of the run folders, default `OUT/runs` |
| --workers N | ngspice runs at once, default one a usable core and never more than the batches |
| --check | after the build, run the grid's check points directly and compare (see below) |
| --no-build | compare the tables already in the folder |
| --verbose | print every compared figure, not only the failures |

A SG13G2 run sets PDK=ihp-sg13g2 and PDK_ROOT in its own environment, because the kit's init file opens the OSDI models through `$PDK_ROOT/$PDK` and the tool machine exports PDK=sky130A. Before anything runs, the command checks that the kit's model library, init file and OSDI files are there, that each corner's section is in the library, and that every file the section includes is there. A missing one stops the command with the file's name, and nothing is written.

## What a table holds

A table is one device at one corner and temperature, stored as `DEVICE_CORNER_tTEMP.npz`. It holds one unit of each length. A unit is `fingers` fingers of `finger_width` each, 2 fingers of 4 um on both kits, and a larger device is that unit repeated. The API scales every extensive quantity by the number of units.

| array | quantity | unit | scales with units |
|---|---|---|---|
| id | drain current | A | yes |
| gm, gds, gmb | transconductance, output and body conductance | S | yes |
| vth, vdsat | threshold and saturation voltage | V | no |
| cgg | gate capacitance to all other terminals | F | yes |
| cgs, cgd | gate-source and gate-drain capacitance | F | yes |
| cdd | drain capacitance to all other terminals | F | yes |
| cdg | drain-gate transcapacitance, the drain current per unit gate voltage slew, which sets a port device's feedforward | F | yes |
| noise_thermal | white drain noise current density, on the noise grid | A^2/Hz | yes |
| noise_flicker_1hz, noise_flicker_100khz | flicker drain noise current density at 1 Hz and 100 kHz, on the noise grid | A^2/Hz | yes |

Voltages are source-referred magnitudes, so a PMOS table reads with positive VGS, VDS and VSB as well. The arrays run over L, VGS, VDS and VSB in that order. The header is JSON and holds the kit, device, corner, temperature, both grids, the model library and every file that its section includes, the init file and the OSDI files, each with its SHA-256, the ngspice version and the command that made the table.

A device is built from units rather than scaled in W, because fingers do not scale. On SG13G2 the gate-drain capacitance has a part for the whole device besides its part for each finger. One device of 16 fingers has 0.83 times the CGD of eight units of 2 fingers, at the same drain current, and eight units have exactly eight times the CGD of one (the test `test_units_scale_where_fingers_do_not` at tt, L = 1.5 um, VGS = 1.2 V, VDS = 1.5 V, VSB = 0.4 V). Draw a device in the layout as the same repeated units.

## Default grid

| axis | SKY130 | SG13G2 |
|---|---|---|
| L (um) | 0.5 to 8, 18 lengths | 0.45 (NMOS) or 0.4 (PMOS) to 8, 18 or 19 lengths |
| VGS (V) | 0 to 3.6 in 50 mV steps | the same |
| VDS (V) | 0.1 to 3.6 in 100 mV steps | the same |
| VSB (V) | 0 to 2.0 in 200 mV steps | the same |
| noise VGS (V) | 0.2 to 3.6 in 100 mV steps | the same |
| noise VDS (V) | 0.2, 0.4, 0.7, 1.0, 1.5, 2.0, 2.8, 3.6 | the same |
| noise VSB (V) | 0, 0.4, 0.8, 1.4, 2.0 | the same |
| corners | tt, ss, ff, sf, fs | mos_tt to mos_fs |
| temperatures (C) | -40, 27, 85 | the same |

The noise grid lies on points of the fine grid. Each kit gives 30 tables, about 600 MB on each kit.

## Using a table

```python
from sahel_gmid.lut import Table

table = Table("build/lut/sky130/sky130_fd_pr__nfet_g5v0d10v5_ff_t85.npz")
device = table.size(l=2.0, vds=1.0, vsb=0.6, drain_current=50e-6, gm_id=12.0)
device["units"], device["w"], device["vgs"], device["gds"], device["cgg"], device["input_noise"]
```

| call | returns |
|---|---|
| at(l, vgs, vds, vsb) | every quantity of one unit, and gm_id |
| noise_at(l, vgs, vds, vsb, frequency) | thermal, flicker and total drain noise current density of one unit in A^2/Hz, and the flicker exponent |
| vgs_for_gm_id(l, gm_id, vds, vsb) | the VGS at which gm/ID takes the value, on the strong-inversion side of its peak |
| scaled(l, vgs, vds, vsb, units, frequency) | a device of that many units, whole or not, with its noise and input_noise in V/rtHz |
| size(l, vds, vsb, drain_current, gm_id or vgs, frequency) | the device that carries the current, with its unit count and W |

A request outside either grid fails with the axis, the value and the table's range. So does a gm/ID above the peak of the curve or below its last point, and a noise lookup where the model gave no channel noise.

The API interpolates with four-point Lagrange weights on each axis, in log L, and in the logarithm of each quantity wherever the four points are positive. SKY130's thick-oxide models are binned in L, with bin edges at 0.5, 0.6, 0.8, 1, 2, 4 and 8 um, and their slope in L jumps at each edge. The default grid therefore holds every edge, and a lookup uses only the lengths of its own bin. The noise is interpolated as gamma, the white density over 4kT(gm + gds), and as the flicker density over gm^2, then multiplied back by the fine grid's gm and gds at the point. The flicker exponent comes from the 1 Hz and 100 kHz densities.

## How the quantities are read from the models

Each quantity is a sum of the model's own operating-point values, set in `[spice.quantities]` of the kit description. The intrinsic capacitances of both models leave out the overlap and junction parts, so those are added. The drain noise is read from `.noise` with one generator list for each device. The white part is the device's total less its flicker generators at 100 kHz.

| quantity | SKY130 (BSIM4) | SG13G2 (PSP103) |
|---|---|---|
| cgg | cgg + cgso + cgdo + cgbo | cgg + cgsol + cgdol + lp_cgbov |
| cgs | -cgs + cgso | cgs + cgsol |
| cgd | -cgd + cgdo | cgd + cgdol |
| cdd | cdd + cgdo + capbd | cdd + cgdol + cjd |
| cdg | -cdg + cgdo | cdg + cgdol |
| gmb, vdsat | gmbs, vdsat | gmb, vdss |

Two kit quirks show in the tables.

- SKY130's g5v0d10v5 models give a channel noise that is not a number in deep triode. In the default tables that is 5941 of 756000 noise points, all at VDS of 0.7 V or less and VGS of 2.1 V or more. The table keeps NaN there, and a noise lookup near those points fails. SG13G2 has none.
- SG13G2's PSP103 operating-point values leave out part of the drain charge that an AC current sees, so CDD and CDG from the table fall a few percent short. At the third check point at tt CDD is 5.3 % and CDG 5.7 % below the AC figure (run folder `build/lut/sg13g2/runs/check_sg13_hv_nmos_tt_t27`).

## Checks against ngspice

`sahel lut --check` sizes each check point of the grid from the tables at tt and 27 C and at ff and 85 C, simulates the same devices directly, and compares. Each device and condition is one deck, and the run layer runs the decks side by side. The three default check points lie off the grid on every axis: L of 1.3, 2.7 and 0.75 um, VGS of 1.215, 1.085 and 1.63 V, VDS of 1.25, 0.85 and 2.15 V, VSB of 0.3, 0.1 and 0.9 V, with 3, 20 and 5 units.

| figure | compared with | limit |
|---|---|---|
| ID, gm, gds, gmb, CGG, CDG, VTH, VDSAT | the model's values at a direct operating point of the same device | 2 % |
| white and flicker drain noise at 100 kHz | a direct .noise run of the same device | 10 % |
| gm, gds, gmb | the real part of the drain current in an AC run driving gate, drain or bulk | 2 % |
| CGG, CGS, CGD | the imaginary part of the gate current in an AC run driving gate, drain or source | 5 % |
| CDD | the imaginary part of the drain current in an AC run driving the drain | 10 % |
| CDG | the imaginary part of the drain current in an AC run driving the gate | 10 % |

The AC comparison is a second simulation of each capacitance. It catches a lost overlap, a lost junction or a wrong sign in a kit's sum. CDD and CDG have the wider limit because of the PSP103 shortfall above.

The default tables of both kits, with CDG, passed every figure in one run of `sahel lut --kit KIT --no-build --check --verbose` on the tool machine, 216 figures a kit. Their run folders are `build/lut/KIT/runs/check_DEVICE_CORNER_tTEMP`.

| kit | figure closest to its limit | error | limit | largest noise error |
|---|---|---|---|---|
| SKY130 | gds of the NMOS against AC at ff, 85 C, third point | +1.44 % | 2 % | -3.38 %, white noise of the PMOS at tt, second point |
| SG13G2 | CDG of the NMOS against AC at tt, third point | -5.74 % | 10 % | +0.74 %, flicker noise of the PMOS at tt, second point |

The SG13G2 noise is checked once more by a second method. At one point at tt, `.noise` is held to the PSP103 model's own densities at the operating point, sfl for flicker at 1 Hz and sid for the channel's white noise, within 10 % (the test `test_sg13g2_noise_by_a_second_method`, L = 1.5 um, VGS = 1.1 V, VDS = 1.5 V, VSB = 0.4 V, 4 units). The flicker densities agree to the four printed digits. The white density from `.noise` is 2.6 % above sid, because it also holds the noise of the gate, bulk and well resistances.

The direct runs read the model through the same `[spice]` recipes as the tables, so they check only the interpolation and the scaling by units. A wrong recipe for VTH or VDSAT, or a wrong split of the white and flicker noise, would pass them. The SKY130 tables are therefore held to second methods that use no recipe, on one unit of both devices at tt and 27 C, L = 1.5 um, VGS = 1.6 V, VDS = 1.5 V and VSB = 0.4 V. A `.noise` run from 1 Hz to 1 GHz gives the whole circuit's output noise, which names no generator. Its shape alone splits it into a white floor and a flicker law K f^-a, and the table's noise columns must agree within 5 % (the test `test_sky130_noise_split_by_a_second_method`). VTH is extrapolated from the peak of gm in a VGS sweep at VDS = 50 mV and must agree within 3 %. VDSAT is the VDS at which the linear-region gds, extrapolated from the first 60 mV of a VDS sweep, falls to zero, and must agree within 10 % (the test `test_sky130_vth_and_vdsat_by_a_second_method`). The noise columns agree within 0.02 %, VTH within 0.94 % and VDSAT within 0.43 %. Companion tests show that a swapped or doubled noise column, a flicker generator read from the channel's white generator, and swapped VTH and VDSAT recipes each fail.

CI runs these checks on a small grid of each kit, `tests/cases/lut/small_KIT.toml`, in `tests/test_lut_runs.py`.
