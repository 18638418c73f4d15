# Generators

Every cell of the CFIA core is written by an Hdl21 generator from the design point. A generator is a plain Python function over a parameter dataclass, and each module under `generators/` holds the generators of one group of cells. The generators run in a venv of their own, and the `sahel` package calls them there and reads back the netlists they write. `sahel netlist` writes all fourteen cells on both kits. They are the port arrays and port cells, the cells of the open-loop core, the common-mode loop, the feedback network and the whole core cfia. The averaging common-mode loop and its own top cfia_avg are written beside them as a generator option. The SKY130 port arrays have a layout as well, and every other cell is a schematic only.

| cell | generator | SKY130 devices | SG13G2 devices | views |
|---|---|---|---|---|
| cfia_quad_n | `generators/cfia_quad.py` | sky130_fd_pr__nfet_g5v0d10v5 | sg13_hv_nmos | schematic and layout on SKY130, schematic only on SG13G2 |
| cfia_quad_p | `generators/cfia_quad.py` | sky130_fd_pr__pfet_g5v0d10v5 | sg13_hv_pmos | schematic and layout on SKY130, schematic only on SG13G2 |
| cfia_port | `generators/cfia_port.py` | sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 | sg13_hv_nmos and sg13_hv_pmos | schematic only |
| cfia_threshold | `generators/cfia_port.py` | sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 | sg13_hv_nmos and sg13_hv_pmos | schematic only |
| cfia_bias | `generators/cfia_core.py` | sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 | sg13_hv_nmos and sg13_hv_pmos | schematic only |
| cfia_fold | `generators/cfia_core.py` | sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 | sg13_hv_nmos and sg13_hv_pmos | schematic only |
| cfia_out | `generators/cfia_core.py` | sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 and sky130_fd_pr__cap_mim_m3_1 | sg13_hv_nmos, sg13_hv_pmos and cap_cmim | schematic only |
| cfia_ol | `generators/cfia_core.py` | no devices, one instance each of cfia_quad_n, cfia_quad_p, cfia_threshold, cfia_bias, cfia_fold and cfia_out and two of cfia_port | as on SKY130 | schematic only |
| cfia_cmfb | `generators/cfia_loops.py` | sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 | sg13_hv_nmos and sg13_hv_pmos | schematic only |
| cfia_fbnet | `generators/cfia_loops.py` | sky130_fd_pr__res_xhigh_po_1p41 and sky130_fd_pr__cap_mim_m3_1 | rppd and cap_cmim | schematic only |
| cfia | `generators/cfia_loops.py` | no devices, the sub-cells of cfia_ol placed flat with cfia_cmfb and cfia_fbnet | as on SKY130 | schematic only |
| cfia_pseudores | `generators/cfia_loops.py` | sky130_fd_pr__pfet_g5v0d10v5 | sg13_hv_pmos | schematic only |
| cfia_cmfb_avg | `generators/cfia_loops.py` | sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5, sky130_fd_pr__cap_mim_m3_1 and 20 instances of cfia_pseudores | sg13_hv_nmos, sg13_hv_pmos, cap_cmim and 20 instances of cfia_pseudores | schematic only |
| cfia_avg | `generators/cfia_loops.py` | no devices, the sub-cells of cfia with cfia_cmfb_avg in place of cfia_cmfb | as on SKY130 | schematic only |

The port guide (CFIA ports, `doc/port.md`) describes cfia_port and cfia_threshold, and the core guide (CFIA open-loop core, `doc/core.md`, section Cells) the cells of cfia_ol. The sub-block note (CFIA sub-blocks, `doc/blocks.md`) describes the common-mode loop, the feedback network, the averaging option and the whole core. The layouts of every cell but the SKY130 port arrays are not drawn yet, and `signoff/pending` lists them.

## Writing the netlists

`make design` makes the generator venv and writes the netlists of both kits. You can run the two steps by hand.

```
make generator-venv
sahel netlist --kit sky130
sahel netlist --kit sg13g2
```

| option | meaning |
|---|---|
| --kit K | kit description `kits/K.toml` |
| --design FILE | design point, default `design/cfia_K.toml` |
| --out DIR | folder of the netlists, default `netlist/K` |

`sahel netlist` reads the design point and writes a request to `build/generator/K/request.json`. The request holds the kit's size unit and finger parameter, the design point's name, the command and each cell's parameters. The port arrays take theirs from the `[quad_n]` and `[quad_p]` tables and the port cells from `[port]`. The cells of the open-loop core take theirs from `[core]`, and cfia_cmfb, cfia_fbnet and cfia add `[passive]` and `[cmfb]` to it. The averaging option adds `[cmfb_avg]` to those. A missing table or key fails the command, and so does a count in `[cmfb_avg]` that is not a whole number of units or a size there that is not positive. The command then runs `python -m generators` on the request in `.venv-gen`. It reads each netlist back and holds it to the design point. A netlist that does not parse, a missing one and any difference fail the command with the file and the instance named.

For the port arrays, `sahel netlist` checks the subcircuit's ports in order, one instance a unit with the unit's name, nodes and device, and each unit's W, L, finger count and a multiplier of 1.

The port cells are held to the `[port]` table of the design point in the same way. `sahel netlist` checks the ports of cfia_port and cfia_threshold in order and sorts the units into device groups by the prefix of their names, such as TN for the NMOS tail and SR for the reference steering device. Each group must hold the unit count that the table gives it. A steering diode holds its tail's count at the steering ratio, and the input and reference steering devices each hold twice the table's `sense_units`. Each unit must sit on its group's drain, gate and source, with its body on the rail of its polarity, and carry the group's device, W, L and finger count with a multiplier of 1. A unit name that appears twice, a missing or extra group and a design point whose `[port]` table lacks a key fail the command. The generator itself refuses a tail whose steering diode would not be a whole number of units.

The other cells are held to `generators/core_units.py`, the file that the generators build them from. It names each device group of those cells with its polarity, length, unit count and terminals, and each capacitor, resistor unit and sub-cell instance. The file holds no Hdl21, so the main venv loads the same file for the check. `sahel netlist` checks each cell's ports in order and then every instance by its name.

- A MOS unit sits on its group's drain, gate, source and body and carries the group's device, W, L and finger count with a multiplier of 1.
- A capacitor piece sits on its two plates and carries the kit's MIM device at its square side as W and L.
- A resistor unit of cfia_fbnet sits on its two heads and its body and carries the kit's resistor at its length.
- A pseudoresistor element of cfia_cmfb_avg is an instance of cfia_pseudores on its two nodes.
- In cfia_ol, cfia and cfia_avg, which hold only sub-cell instances, each instance has its cell and the net on each of its ports.

A missing or extra instance and two instances of one name fail the command. The generators themselves refuse a cell with a port that reaches no device, and a pseudoresistor stack in which each element would take 0.2 V or more at the outputs' peak swing of 0.8 V.

The netlists are committed. CI writes them again on every run and fails when they differ from the committed files. Each netlist begins with a header that names its generator with the Hdl21 versions, the command and the design point, and says in a few lines how the cell works. Edit the generator or the design point, never the netlist.

## The generator venv

Hdl21 and the kits' Hdl21 packages pin their own dependencies, so they live apart from the main venv. `make generator-venv` makes `.venv-gen` from `generators/requirements.txt`, which pins every package.

| package | version | serves |
|---|---|---|
| hdl21 | 7.0.0 | modules, instances and the SPICE netlister |
| sky130-hdl21 | 7.0.0 | the SKY130 devices |
| ihp-hdl21 | 7.0.0 | the SG13G2 devices |

You can point `sahel netlist` at another interpreter with `SAHEL_GENERATOR_PYTHON`. Without either, the command fails and tells you to run `make generator-venv`.

## Devices

The generator finds each device of the kit description in its package by the device's SPICE name. Both packages serve every MOS device, MIM capacitor and resistor that the generated cells use, so no device goes through a Jinja2 template, and the Jinja2 template of the arrays is retired.

A few behaviours of the packages are worth knowing.

- The IHP package documents its sizes in um, but the SG13G2 subcircuits take metres. The generator writes each size with its unit, as in `w='112u'`, from the kit description's size unit. A bare number would make a device of 112 m.
- The SKY130 package writes its own estimates of the drain and source areas and perimeters, from a diffusion length of 0.29 um, and nrd and nrs. ngspice evaluates them inside the device. The lookup tables draw each unit with the model's defaults of zero, so the generated schematic carries junction capacitance that the tables leave out. Extraction replaces the estimates with the drawn areas.
- sky130_fd_pr__res_xhigh_po_1p41 carries its width in its name, so the generator gives it a length only. rppd takes both its width and its length.
- The SKY130 MIM device takes its multiplier as `mf` and cap_cmim as `m`. The generator sets it to 1 and writes each capacitor as square pieces.

The netlister prefixes each instance with `x`, so the layout's device XA_IN_1 is `xA_IN_1` in the netlist. SPICE, ngspice and Netgen read names without regard to case, so the two are the same device. Every parameter value is quoted, and the subcircuit line and each instance run over continuation lines.

## Naming rule for cells

FBP, FBN and every internal node that a testbench must reach are ports of their sub-cells and labelled nets of the top cell. A bench then probes or injects at a net name that survives netlisting, LVS and extraction, and never at an instance's internal node. cfia and cfia_avg place the sub-cells of cfia_ol flat beside the common-mode loop and the feedback network, so FBP, FBN, FBM, CMC and the nets of the open-loop core are named nets of the top.

Each cell of your own repeats its units as separate instances. A capacitor is a set of square pieces and a resistor leg a chain of units, each piece and unit an instance of its own. No instance of a cell of the project carries a multiplier. The layout draws each unit as its own device, and LVS compares them one to one.

## Checks

`tests/test_generator.py` runs in CI after `make design`.

| test | what it holds |
|---|---|
| committed netlists | both kits' cfia_quad_n and cfia_quad_p written again are byte for byte the committed files |
| header | the header of each array names `generators/cfia_quad.py`, Hdl21 7.0.0, the command and the design point |
| units and sizes | ports, unit count, device, finger count and multiplier of each array against the design point |
| layout names | the units of the SKY130 cfia_quad_n carry the layout's device names, XA_IN_1 to XB_FB_16, without regard to case |
| member current | A_IN of each generated array against the same units written by hand, at 20 uA a member in ngspice at tt, within 0.1 % |
| failures | an unknown kit (`nokit`), a point of another kit, a missing generator venv, a generator that writes nothing, a device or parameter that the generator refuses |
| request | the request stays in the work folder, and a unit of 16 um on SG13G2 is written as `w='16u'` |
| damaged netlists | a lost `.ENDS`, a wrong cell name, unbalanced quotes, an unparsed line, a stray continuation, a lost unit, a doubled width, a wrong unit of length, a wrong finger count, a multiplier of 2, swapped ports and a unit on the wrong tail each fail |
| port cells | both kits' cfia_port and cfia_threshold written again are the committed files, and the committed files follow the design point |
| damaged port cells | a lost unit of a tail, a diode, the reference steering device or the replica, a lost group, a wrong length, a swapped device, swapped ports, a multiplier of 2, a unit on the wrong nodes and a unit name used twice each fail |
| port table | a `[port]` table without `nmos`, `steering_ratio`, `tail_n_units` or `drop_length` fails |
| steering diodes | a tail of 25 or 5 units at a ratio of 0.1 is refused, and a tail of 30 units gets a diode of 3 |
| core cells | both kits' cfia_bias, cfia_fold, cfia_out and cfia_ol written again are the committed files, and the committed files follow the design point |
| damaged core cells | a lost unit of the reference diode DB, a folding sink FNP or an output device OPP, an output device of the other polarity, a class-AB device with drain and source swapped, a wrong length, a capacitor piece of half its side, swapped ports of cfia_bias and an instance name used twice each fail, and so do swapped nets on the FOLD instance of cfia_ol and an OUT instance of the wrong cell |
| core table | a `[core]` table without `fold_n_units`, `miller_side`, `class_ab_p_units` or `cascode_n_drop_units` fails |
| averaging cells | both kits' cfia_pseudores, cfia_cmfb_avg and cfia_avg written again are the committed files, and the committed files follow the design point |
| element stacks | the committed cfia_cmfb_avg of each kit holds the four stacks EIP, EIN, EOP and EON of `pseudores_elements` elements each, and each element takes less than 0.2 V at 0.8 V peak |
| damaged averaging cells | in cfia_cmfb_avg a lost element, a lost unit of the error amplifier's input device NI or of its tail TBP, an element on the wrong sense node or the wrong averaged node, PO's drain on CMP, a capacitor with its plates swapped and a capacitor piece of half its side each fail. In cfia_pseudores a well on VDD or on A, a lost device and a wrong length fail. In cfia_avg an instance of cfia_cmfb in place of cfia_cmfb_avg, the loop on OUTP and OUTN in place of the sense pins, and SENSE_IN and SENSE_OUT swapped fail |
| averaging table | a `[cmfb_avg]` table under another name, one without `error_load_units`, 5.5 elements a stack and a negative `averager_side` each fail |
| element limit | a stack of four elements, 0.2 V each at 0.8 V peak, is refused and no cfia_cmfb_avg is written |
| element resistance | one committed cfia_pseudores of each kit, at 10 mV and 0.2 V either way and at 27 C and 85 C in ngspice, reads alike in both directions within 1 %, above 1 TOhm at 27 C and above 10 GOhm at 85 C, and at 0.2 V keeps at least a third of its resistance at 10 mV |

No test in `tests/test_generator.py` reads cfia_cmfb, cfia_fbnet or cfia yet. `sahel netlist` holds these three to the design point on every `make design`, and CI fails when they differ from the committed files.

`signoff run signoff/cfia_sky130.toml` compares the SKY130 Magic layouts with the generated netlists. DRC, LVS and extraction pass on both arrays. Both signoff configurations also hold the whole core cfia and its cells on the schematic, with the gain, loop, noise and power decks of `benches/cfia`, which `sahel cfia` runs as well.

## Port devices on both kits

These figures compare the port devices of both kits. The device bench of the hand-sizing study ran each kit's port devices at the size of the SKY130 arrays, W/L = 1024/1 as 16 units of 64 um with 16 fingers, at VDS = 1.0 V with source and body at ground. The run layer ran it with these commands (Hand sizing of the port arrays, section Port devices at the array sizes).

```
.venv/bin/python benches/device/hand_sizing.py --arrays --kit sky130 --workers 4
.venv/bin/python benches/device/hand_sizing.py --arrays --kit sg13g2 --workers 4
```

Each column is one run. Its folder is `device_nmos_w1024_l1_CORNER_units16_nf16` or `device_pmos_w1024_l1_CORNER_units16_nf16` under `build/hand_sizing/sky130/runs` or `build/hand_sizing/sg13g2/runs`, with CORNER tt27, ss_cold or ff85. The noise is referred to the gate. The PMOS rows give VSG and the magnitude of VTH.

NMOS ports, sky130_fd_pr__nfet_g5v0d10v5 against sg13_hv_nmos:

| figure | SKY130 tt, 27 C | SKY130 ss, -40 C | SKY130 ff, 85 C | SG13G2 tt, 27 C | SG13G2 ss, -40 C | SG13G2 ff, 85 C |
|---|---|---|---|---|---|---|
| gm/ID at 25 uA (1/V) | 18.08 | 23.31 | 15.12 | 27.27 | 34.61 | 22.75 |
| gm/ID at 50 uA (1/V) | 18.39 | 23.67 | 15.39 | 25.61 | 31.73 | 21.64 |
| VTH at 50 uA (V) | 0.812 | 0.927 | 0.708 | 0.614 | 0.696 | 0.527 |
| VGS at 25 uA (V) | 0.692 | 0.838 | 0.559 | 0.543 | 0.655 | 0.428 |
| VGS at 50 uA (V) | 0.730 | 0.868 | 0.605 | 0.569 | 0.676 | 0.459 |
| noise at 100 kHz, 25 uA (nV/rtHz) | 6.98 | 5.73 | 8.06 | 4.57 | 3.65 | 5.40 |
| noise at 100 kHz, 50 uA (nV/rtHz) | 5.85 | 4.89 | 6.67 | 3.61 | 2.96 | 4.19 |

PMOS ports, sky130_fd_pr__pfet_g5v0d10v5 against sg13_hv_pmos:

| figure | SKY130 tt, 27 C | SKY130 ss, -40 C | SKY130 ff, 85 C | SG13G2 tt, 27 C | SG13G2 ss, -40 C | SG13G2 ff, 85 C |
|---|---|---|---|---|---|---|
| gm/ID at 25 uA (1/V) | 19.42 | 24.16 | 16.46 | 21.68 | 26.77 | 18.46 |
| gm/ID at 50 uA (1/V) | 18.79 | 23.03 | 16.07 | 19.34 | 23.33 | 16.72 |
| VTH at 50 uA (V) | 0.966 | 1.149 | 0.801 | 0.668 | 0.778 | 0.558 |
| VSG at 25 uA (V) | 0.937 | 1.118 | 0.773 | 0.601 | 0.739 | 0.464 |
| VSG at 50 uA (V) | 0.973 | 1.147 | 0.815 | 0.634 | 0.766 | 0.503 |
| noise at 100 kHz, 25 uA (nV/rtHz) | 3.79 | 3.04 | 4.43 | 5.12 | 4.09 | 6.06 |
| noise at 100 kHz, 50 uA (nV/rtHz) | 2.99 | 2.44 | 3.46 | 3.95 | 3.21 | 4.62 |

Every device sits in weak inversion at both currents. At the same size and current, SG13G2's NMOS reaches about 1.5 times the gm/ID of SKY130's, with 0.15 V less VGS and two thirds of the noise. Its PMOS is close to SKY130's in gm/ID but about 0.33 V lower in VSG and a third noisier. SKY130's NMOS is the one device whose gm/ID rises slightly from 25 uA to 50 uA. The SG13G2 design point of `sahel size` draws its arrays at other sizes, so these figures compare the kits and do not describe that point.
