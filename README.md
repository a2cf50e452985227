# cacmatch

cacmatch sizes, places, routes and verifies binary-weighted capacitor DACs for SAR ADCs on the IHP SG13G2 kit. The units are `cap_cmim` MIM capacitors and the switches are `sg13_lv_nmos` and `sg13_lv_pmos` devices. The proof design is cdac10, a 10-bit differential CDAC at 1.2 V, whose plan is designs/cdac10.yaml. cdac8, the 8-bit differential CDAC at 1.2 V of designs/cdac8.yaml, is signed off with the same rows.

## Use

| command | result |
| --- | --- |
| `make` | builds every signed-off block (cdac10 and cdac8) from source into build/ |
| `make block` | builds the block `DESIGN` alone |
| `make plan` | writes designs/DESIGN.yaml again with `cacmatch size` from the specification |
| `make loads` | writes designs/DESIGN_loads.yaml, the wiring on each bottom plate, from the extracted block |
| `make benches` | writes the linearity, noise and settling decks of the plan into benches/DESIGN/ |
| `make test` | runs the tests in tests/ |
| `make centroid` | checks the centroid of every weight and the dummy rings, from the GDS alone |
| `make extract` | extracts the block and the arrays into build/DESIGN_ext.spice and build/DESIGN_array_ext.spice |
| `make report` | extracts the layout of cdac10 and writes doc/cdac10_array.md, the study of its capacitances |
| `make signoff` | builds the layout when needed and runs `signoff run signoff/DESIGN.toml` |
| `make datasheet` | writes doc/DESIGN.md and its two plots from the last sign-off run in build/signoff/DESIGN |
| `make clean` | removes build/ |

`DESIGN` is cdac10 unless it is set, as in `make signoff DESIGN=cdac8`.

Both `make` and `make test` create the virtual environment in .venv when it is missing and install the package there with its test extra. The interpreter that creates it is set by `PYTHON` (Python 3.11 or later). A second `make` does nothing until a source file or the plan changes.

A plan and a block of any other resolution come from the same two commands. Sizes and blocks below gives the plans of 6 to 12 bits.

    cacmatch size --kit ihp-sg13g2 --bits 9 --vref 1.2 --diff --ktc-max 0.35m --dnl3s 0.5
    cacmatch place designs/cdac9.yaml

`cacmatch place PLAN --centroid 1d` places the row-wise ABBA pattern instead of the 2D common centroid, for comparison, and `cacmatch centroid GDS --rings N` checks a layout from its GDS alone. It exits 1 on a fault. `cacmatch sens PLAN` studies where the matching budget of a plan goes (see Sensitivity).

| document | contents |
| --- | --- |
| doc/cdac10.md | datasheet of the block: ports, switch sizes, the linearity rows at each corner and over mismatch, weights, DNL and INL against code, the noise and settling rows and the MSB settling waveform at ss |
| doc/cdac8.md | the same for cdac8 |
| doc/cdac10_array.md | extracted capacitances of the arrays, bit errors, systematic DNL and INL, and the time of one transient |
| doc/design_review.rst | the findings of the plan's review, with the test or run that covers each |

Test cases that fail and are kept as known misses are listed in tests/misses.txt, one a line.

## Sizing

The plan designs/cdac10.yaml is written by `cacmatch size` (also `make plan`), and a test runs the command again and requires the same file.

    cacmatch size --kit ihp-sg13g2 --bits 10 --vref 1.2 --diff --ktc-max 0.35m --dnl3s 0.5 \
        --loads designs/cdac10_loads.yaml

The command first runs the symbolic checks of cacmatch/theory.py and stops if one fails. It then takes A_C from the `agauss` deviation of `cap_cmim` in the kit's capacitors_mod_mismatch.lib and its 1/sqrt(W·L) scaling, and checks it against a 200-sample ngspice Monte Carlo of one unit at the chosen size. `--ac VALUE` states A_C instead (2 %·µm when given bare), and the mismatch sources of that path are then written only into the project's own decks.

The unit side is the least that meets three limits, in steps of 0.05 µm. The numpy model of cacmatch/model.py draws both sides of the array and needs the 95th percentile over 200 fixed-seed sets of 40 samples of mean plus three sigma of max |DNL| (and |INL|), plus 0.1 LSB for systematic error (`--systematic`), to meet `--dnl3s` (and the `inl_3sigma` row of the specification). The kT/C bound `2kT / v_n²` must hold for one side at every corner temperature of signoff/cdac10.limits.toml. The placer must be able to route the unit, which takes a pitch of at least 3.41 µm for the TopVia2 landing pad of the top plate beside the next strap.

The run of the command above that wrote the committed plan (ngspice 45, seed 1) picked a `cap_cmim` of 2.00 µm by 2.00 µm with A_C from the kit, 1.000 %·µm. The model alone asked for 1.70 µm and the kT/C bound for 1.15 µm, so the routing sets the unit. The same run gave these figures.

| quantity | value |
| --- | --- |
| unit sigma | 0.500 % (the rule `1/(2^(N/2)·3)` would allow 1.042 %) |
| A_C from 200 ngspice samples of one unit | 1.015 %·µm, 95 % interval 0.925 to 1.126 %·µm |
| pitch | 3.44 µm |
| capacitance of a side, units only | 6.472 pF at tt, 7.086 pF at ss, 5.857 pF at ff |
| sampled noise, differential | 35.8 µV at tt, 32.6 µV at ss, 41.1 µV at ff (85 C) |
| mean + 3 sigma of max \|DNL\| and \|INL\| | 0.432 LSB and 0.311 LSB, with the 0.1 LSB allowance |
| MSB settling time constant | 2.623 ns at ss with the wiring of its bottom plate, 20.0 ns to 0.25 LSB |
| sampling time constant | 15.0 ns at ss |
| array area | 30673 µm² for both arrays with their dummy rings |
| switching energy | 12.407 pJ a conversion at tt, conventional switching |

Switch sizes come from the on-resistance that ngspice measures on the kit's models at every corner of the specification, the worst corner deciding. The reference switches of the MSB (`sg13_lv_pmos` to `VREFP`, `sg13_lv_nmos` to `VREFN`) must reach a time constant of 2.62 ns with the MSB's units and the wiring on its bottom plate, which is the 40 ns of the `msb_settling` row over ln(2048) time constants and a margin of two (`--margin`). The input transmission gate and the top-plate `sg13_lv_nmos` to `VCM` share the sampling time constant of 15.0 ns, which settles a full-scale input to 0.25 LSB in half of a 250 ns track phase (`--track-ns`). The gate's PMOS is 1.805 times as wide as its NMOS, which gives the two halves equal conductance at mid-range at the corner where the PMOS is weakest. The up and down switches of every bit scale with the whole load of its bottom plate, its units and its wiring, so that every bit settles with the MSB's time constant. The input gate scales with the bit's units alone. No width falls below the least active width of 0.15 µm, and the plan lists every width. Near the threshold the on-resistance is far from inverse in width, so each MSB width is found by bisection, with ngspice at every corner at every step.

The wiring comes from designs/cdac10_loads.yaml, which `cacmatch loads build/cdac10_ext.spice` (`make loads`) writes from the extracted block. For each bit it takes the larger side's sum of every plain capacitor on the bottom plate. That includes the coupling to other bottom plates, because those are held by their own switches while the plate settles. The trunks run under the Metal5 plates of other bits, so the wiring is large against the units: 2813 fF on the MSB beside 3236 fF of units, 1722 fF on bit 7 beside 809 fF, and 35 fF on bit 0 beside 6.3 fF. The loads are a fixed point. The plan sized with them, laid out and extracted again gives loads within 0.1 % of the committed file, and a test requires the committed file to lie within 2 % of the current extraction.

Sized from the units alone, the switches of the first layout gave an MSB settling time of 54.2 ns at ss on the extracted block, against the 40 ns row. Bit 7, with a down switch of 0.295 µm and 2.5 pF on its plate, settled with a time constant near 10 ns, and the MSB's step kicks every other bottom plate through the top plate. Sized with the loads, the same testbench gives 22.3 ns at ss (see below).

The input gate is still sized from the units alone, so the sampling time constant of 15.0 ns holds for the MSB's units only. With the wiring it is about 1.9 times as long on the MSB and about 5.6 times on bit 5, figures that follow from the loads and are not simulated. No row of the specification times the track phase. The gates did not fit beside the top-plate exit when they were scaled by the loads as well.

The linearity, noise and settling rows are measured on the extracted block by the testbenches below.

## Block cdac8

cdac8 is the 8-bit differential CDAC at 1.2 V, signed off with the rows of signoff/cdac8.limits.toml, which are those of cdac10 with an area row of at most 20000 µm² and no SFDR row. It went from the specification to a signed-off block by these commands.

    cacmatch size --kit ihp-sg13g2 --bits 8 --vref 1.2 --diff --ktc-max 0.35m --dnl3s 0.5
    make block DESIGN=cdac8
    make loads DESIGN=cdac8
    make plan DESIGN=cdac8
    make block DESIGN=cdac8
    make loads DESIGN=cdac8
    make benches DESIGN=cdac8
    make signoff DESIGN=cdac8
    make datasheet DESIGN=cdac8

`cacmatch size` takes the limits of signoff/NAME.limits.toml when the plan's name has one, so cdac8 is sized against its own. The first plan has no wiring on its bottom plates. Its block, extracted, gave the loads, and the plan sized with them (`make plan`, which adds `--loads designs/cdac8_loads.yaml`) widened the up and down switches of bits 3 to 7, the MSB's to 1.26 µm and 0.475 µm. The block of that plan, extracted again, gave loads within 0.1 fF of the first (685.5 against 685.4 fF on the MSB, 0.02 %), and sizing once more with them wrote the same plan, so the fixed point took two passes. The wiring is 685 fF on the MSB beside 806 fF of units, and 21 fF on bit 0 beside 6.3 fF. The unit is 2.00 µm, set by the router as for cdac10, so the array is 16 by 16 active units inside two dummy rings.

`.ci/run` on a clean clone of commit 1c798d5, held to two cores with `taskset -c 0,1` and run with an empty HOME (signoff 1.6c, ngspice 45), signed off cdac8 with SIGNOFF PASS and these figures. doc/cdac8.md holds all of them.

| row | figure | limit |
| --- | --- | --- |
| `dnl_nominal` | 0.0262 LSB at tt, 0.0240 at ss, 0.0293 at ff | 0.25 LSB |
| `inl_nominal` | 0.0254 LSB at tt, 0.0235 at ss, 0.0282 at ff | 0.25 LSB |
| `dnl_3sigma` | 0.145 LSB (mean 0.060, sigma 0.028, 40 samples at tt) | 0.5 LSB |
| `inl_3sigma` | 0.098 LSB (mean 0.049, sigma 0.016) | 1 LSB |
| `ktc_noise` | 0.0750 mV at tt, 0.0682 at ss, 0.0859 at ff | 0.35 mV |
| `msb_settling` | 15.2 ns at tt, 22.1 ns at ss, 13.1 ns at ff | 40 ns |
| `area` | 15767 µm² | 20000 µm² |

Every planted fault of cdac10 runs on cdac8 as well and was caught. The patch of `msb_unit_at_edge` now takes the MSB unit nearest the centre, which is the unit it moved in cdac10 and moves the 8-bit MSB centroid by 0.072 pitch. The `switching_energy` row has no bench yet, which signoff notes. The sign-off of cdac8 took 236 s in that run, inside the 5 minutes of its target on two cores, and one Monte Carlo sample of its linearity bench took 5.1 s of ngspice analysis time, against 14.2 s for cdac10. The whole of `.ci/run` took 22 min 20 s: 518 s of `make test`, 552 s for the sign-off of cdac10 and 236 s for that of cdac8.

The tests hold the 8-bit block to the same second methods as cdac10 (tests/test_cdac8.py), on build/cdac8_ext.spice. The linearity bench at tt must agree with the weights summed from the extracted capacitances within 0.005 LSB, the noise bench at every corner within 10 % of sqrt(2kT/C_top) with C_top summed from the netlist, and the settling bench at ss within 30 % of ln(512) time constants of the MSB's slower switch at ss with its units and wiring. ln(512) is ln(2^(N+1)) at 8 bits, the MSB's step of VREF/2 to within 0.25 LSB of VREF/256, as ln(2048) is at 10 bits. In the same run the bench weights lay within 0.0047 LSB of the summed capacitances (bit 7), the noise bench read 75.05, 68.16 and 85.91 µV at tt, ss and ff against 69.26, 63.32 and 79.26 µV from sqrt(2kT/C_top), 7.6 to 8.4 % above, where cdac10 reads 6 to 7 % above, and the settling bench read 22.14 ns at ss against 19.96 ns by hand.

## Layout

`cacmatch place` builds the block `cdac10` and, as a cell of its own, the two capacitor arrays `cdac10_array`. Each array has 32 by 32 active units inside two dummy rings, and the two are placed as mirror images of each other. The switch rows lie along the bottom edges of the arrays, and every port is a labelled pin on the bottom edge of the block.

| file | contents |
| --- | --- |
| build/cdac10.gds | the block with both arrays, the switch rows, taps, buses and pins |
| build/cdac10.spice | its schematic, every unit its own `cap_cmim` and every switch its own device |
| build/cdac10_array.gds | the two arrays alone |
| build/cdac10_array.spice | their schematic, one `cap_cmim` for each active unit |
| build/cdac10_array.png | a picture of the unit pattern, one colour for each bit and grey for the dummies |

The ports of `cdac10` follow the table of doc/cdac10.md. The bit trunks also carry text labels (`BP<k>`, `BN<k>`, `BPT`, `BNT`), which the centroid check and the probes of a layout fault use.

Under each array the trunks leave the bottom edge on Metal3, drop to a Metal2 level of their own and cross to their bit's switch group. A group holds the PMOS to `VREFP` above the NMOS to `VREFN` in one column and the transmission gate in the next, with the bit's trunk between the two columns on the drain strips. The PMOS row lies in one NWell with its tie along the top, and a substrate tie runs under the NMOS row. Sources and shared gates go down on Metal3 to horizontal Metal2 buses (`VREFP`, `VINP` or `VINN`, `SAMPLE_B`, `SAMPLE`, `VREFN`, `VCM`, `TOPSAMPLE`, `VDD`, `VSS`), and the gates of each bit go down to their pins. The top-plate switch sits beside the top plate's TopMetal2 exit, which drops through a via stack onto its drains and goes on to the `TOPP` or `TOPN` pin. The VSS sheet of the dummy rings drops to the substrate tie and the `VSS` bus.

Each device is the kit's `nmos` or `pmos` PCell, made by `klayout -zz -r` in one run for all sizes, with fingers of at most 4 µm. The generator joins the fingers: sources to a Metal1 bar below the active, gates through a poly bar with one contact a finger above it, drains through Via1 onto a Metal2 strip. A finger width is the plan's width over the number of fingers, rounded up to 10 nm, because the PCell draws no contacts on a narrower finger that is not a multiple of 10 nm. The schematic gives the drawn width. The kit's PCell loader writes and deletes files of fixed names in the temporary folder, so every KLayout run gets a temporary folder of its own under build/cells.

The layout is drawn and routed with gdstk (from PyPI), and the unit and switch cells come from the kit's own PCells run in KLayout. The project plan names both, so no other package stands in for either. The PNG picture is written by the package's own PNG writer.

The cells are built one on another. cacmatch/layout.py places the units of one side, their branches, trunks, top plate, shields and dummy wiring (`NAME_array_side`), and writes the arrays alone. cacmatch/switches.py draws the switch half of one side under that array (`NAME_switches`). cacmatch/block.py places the arrays and the switch half, mirrors both for side N, and labels the pins.

## Sizes and blocks

`cacmatch size` and `cacmatch place` serve every resolution from 4 to 12 bits, single-ended or differential. An even N gives a square of 2^(N/2) by 2^(N/2) active positions, and an odd N a rectangle of 2^((N+1)/2) columns by 2^((N-1)/2) rows, both inside the dummy rings. The 2D pattern keeps its rules on both shapes: every bit of two or more units is point-symmetric about the centre, every bit of four or more units has the same count in each quadrant, and bit 0, bit 1 and the termination take the four central positions. A 3-bit or 13-bit plan is refused with the range named.

The rest follows the plan rather than cdac10.

- **Trunk tracks.** Each column needs a trunk track for every bit that has a unit in it. The 2D pattern needs 4 tracks up to 7 bits, 6 from 8 to 11 bits and 8 at 12 bits. The placer draws at least 6, half of them on each side of a unit's centre, and `cacmatch size` grows the unit until the tracks fit under its plate.
- **Switch row.** The switch groups are spread under the array when they fit there, as on cdac10. Where they do not, the row runs on past the array's outer edge, and the buses, taps and the `VSS` drop go with it. A trunk keeps clear of every trunk exit, which can push the row further out, and the groups end short of the top-plate switch, which grows with the array (134.73 µm in 34 fingers in the 12-bit plan below). In the sweep below the block reaches 12.1 µm past the array at 4 bits, 7.9 µm at 6 bits and 0.4 to 2.7 µm at 5, 7, 8, 9, 11 and 12 bits, against 0.3 µm on cdac10.
- **Single-ended.** A single-ended plan builds one array with its switch half, the pins of side P and the shared pins. Its NWell and taps close at the far end rather than join a mirrored half.

`tests/test_sizes.py` sizes (with 20 model sets and 40 unit samples) and places every N from 4 to 12 differential and 5, 6 and 9 single-ended in every `make test`. It requires every view to be written, `cacmatch centroid` to pass on each array, each side of each schematic to hold 2^N units with the termination and four switches on each bottom plate, and every port to be labelled on the bottom edge. In `.ci/run` on a clean clone of commit 15990ff, held to two cores with `taskset -c 0,1` and run with an empty HOME, the sweep took 96 s of wall time, 27 s of it for the 12-bit plan, within 422 s of `make test`. The whole run took 16 min 44 s and ended in SIGNOFF PASS for cdac10, with every figure of its report equal to that of the run of a54ea20, because the layout of cdac10 is unchanged.

The same twelve plans, sized and placed by commit 15990ff, passed DRC and LVS in `signoff run --only drc,lvs` on a scratch configuration under build/ that named each block and its arrays, apart from DRC at 12 bits. There the kit's recommended rule MIM.gR (at most 174800 µm² of MIM a chip) reported 201421 µm². The layout that signoff checked (build/signoff/cdac12/drc/checked.gds) holds the block and the arrays cell together, 18496 MIM shapes, while the block alone holds 9248 units of 3.30 µm, 100711 µm². That run is not part of `make test` or CI, and no block but cdac10 is signed off.

The plans that `cacmatch size --kit ihp-sg13g2 --bits N --vref 1.2 --diff --ktc-max 0.35m --dnl3s 0.5` writes for N = 6 to 12, with the default 200 model sets and 200 unit samples and without `--loads`, in a clone of commit 15990ff, are listed below. The area is that of both arrays with their dummy rings, the noise the kT/C figure of both sides, and the DNL and INL statistic includes the 0.1 LSB allowance for systematic error. Up to 10 bits the router's TopVia2 pad sets the unit at 2.00 µm, and from 11 bits the model. At 12 bits the eight trunk tracks alone would need 2.80 µm.

| bits | unit side | pitch | active positions a side, and with the rings | area | sampled noise, differential | mean + 3 sigma of max \|DNL\| and \|INL\| | switching energy at tt |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 6 | 2.00 µm | 3.44 µm | 8 by 8, 12 by 12 | 3408 µm² | 143.2 µV at tt, 130.5 at ss, 164.4 at ff | 0.184 and 0.152 LSB | 0.758 pJ |
| 7 | 2.00 µm | 3.44 µm | 16 by 8, 20 by 12 | 5680 µm² | 101.2 µV at tt, 92.3 at ss, 116.2 at ff | 0.219 and 0.174 LSB | 1.535 pJ |
| 8 | 2.00 µm | 3.44 µm | 16 by 16, 20 by 20 | 9467 µm² | 71.6 µV at tt, 65.2 at ss, 82.2 at ff | 0.266 and 0.205 LSB | 3.088 pJ |
| 9 | 2.00 µm | 3.44 µm | 32 by 16, 36 by 20 | 17040 µm² | 50.6 µV at tt, 46.1 at ss, 58.1 at ff | 0.336 and 0.248 LSB | 6.195 pJ |
| 10 | 2.00 µm | 3.44 µm | 32 by 32, 36 by 36 | 30673 µm² | 35.8 µV at tt, 32.6 at ss, 41.1 at ff | 0.432 and 0.311 LSB | 12.407 pJ |
| 11 | 2.40 µm | 3.84 µm | 64 by 32, 68 by 36 | 72194 µm² | 21.2 µV at tt, 19.3 at ss, 24.3 at ff | 0.496 and 0.354 LSB | 35.458 pJ |
| 12 | 3.40 µm | 4.84 µm | 64 by 64, 68 by 68 | 216640 µm² | 10.6 µV at tt, 9.7 at ss, 12.2 at ff | 0.497 and 0.349 LSB | 140.594 pJ |

## Linearity testbench

The decks of every block come from one generator per testbench, `python -m cacmatch.benches PLAN` (`make benches`), which writes benches/NAME/linearity.sp, noise.sp and settling.sp for any plan of 4 to 12 bits, single-ended or differential. The decks of cdac10 and cdac8 are committed, say in their second line what generated them, and a test requires the generator to write them unchanged. The descriptions below give the 10-bit figures.

benches/cdac10/linearity.sp drives the extracted block from ideal sources. Every bottom plate samples `VREFN` through the input switches while the top plates are held at `VCM`. `TOPSAMPLE` falls first and `SAMPLE` next, and the down switches then hold every bottom plate at `VREFN`. Each bit of side P, then the termination, then side N is switched up and back down in turn, with the down switch opening 2 ns before the up switch closes and the other way round. Every state lasts 80 ns and is sampled at 75 % and 95 % of its length. The straight line through the two samples is taken to the middle of the edges on either side, which removes the leakage of the off top-plate switch. A bit's step on its own side is the mean of its up and down steps, and its differential weight is the mean of the two sides' shares of their whole step, times 1024. `python3 -m cacmatch.post linearity` then finds max |DNL| and max |INL| with the model of cacmatch/model.py and an endpoint fit.

The states were made long for the first layout, whose switches were sized from the units alone. The trunks run under the Metal5 plates of other bits, which adds up to about 1 pF of coupling to other bottom plates on bit 7 (1012 fF to bit 9 and 378 fF to bit 5 in the extraction), and that bit-7 plate settled with a time constant near 6 ns rather than 2 ns. With those switches, states of 120 ns for bits 0 to 3 and the termination, 160 ns for bits 4 to 6 and 200 ns for bits 7 to 9 moved no weight by more than 0.0005 LSB against 240 ns states, at tt or ss.

Those states cost 20198 transient iterations a sample at tt, and in the project's CI of commit 476f8dd a sample took 36.9 s of wall time against the budget of 30 s, so `make test` failed there. The switches are now sized with the wiring (see Sizing), and the state lengths were studied again on the extracted block of that commit, with the deck run at each corner and every state set alike, by a scratch script that is not in the repository. `tests/test_linearity_bench.py::test_states_long_enough_at_ss` reruns the 80 ns row at ss in every `make test`. Against 240 ns states the weights moved by at most:

| states | tt | ss | ff | transient iterations at tt |
| --- | --- | --- | --- | --- |
| 120 to 200 ns, as before | 0.00029 LSB | 0.00026 LSB | not run | 20198 |
| 100 ns | 0.00045 LSB | 0.00036 LSB | not run | 15611 |
| 80 ns | 0.00045 LSB | 0.00030 LSB | 0.00021 LSB | 13759 |
| 70 ns | not run | 0.00071 LSB | 0.00037 LSB | not run |
| 60 ns | 0.00021 LSB | 0.00224 LSB (bit 7) | not run | 12042 |
| 60 ns for bits 0 to 4 and the termination, 80 ns for bits 5 to 9 | not run | 0.00059 LSB (bit 4) | 0.00015 LSB | not run |

Every state now lasts 80 ns. The earlier states themselves differ from the 240 ns ones by up to 0.0003 LSB, which is taken to be the spread that the time steps of the solver leave. A sample of 13759 iterations would take about 25 s at the rate of that CI machine. `tests/test_linearity_bench.py` holds a sample at tt to 16400 iterations, which is 30 s at that rate, and requires the weights at ss to stay within 0.001 LSB of those with 240 ns states. A limit is a count, so the wall time of the sample is not tested, and `make test` prints it at its end.

`.ci/run` on a clean clone of commit 4ecd582, held to two cores with `taskset -c 0,1` and run with an empty HOME (signoff 1.6c, ngspice 45), gave these figures and the verdict SIGNOFF PASS. doc/cdac10.md holds all of them and the DNL and INL against code at tt.

| row | figure | limit |
| --- | --- | --- |
| `dnl_nominal` | 0.0265 LSB at tt, 0.0238 at ss, 0.0272 at ff | 0.25 LSB |
| `inl_nominal` | 0.0161 LSB at tt, 0.0142 at ss, 0.0166 at ff | 0.25 LSB |
| `dnl_3sigma` | 0.265 LSB (mean 0.110, sigma 0.052, 40 samples at tt) | 0.5 LSB |
| `inl_3sigma` | 0.174 LSB (mean 0.086, sigma 0.029) | 1 LSB |
| `area` | 41401 µm² | 100000 µm² |

In that run one Monte Carlo sample took 14.0 s of ngspice analysis time and 15.5 s from its deck being written to its log closing. The whole `signoff run` took 486 s, `make test` 224 s and the whole of `.ci/run` 12 min 16 s. The same run of commit d5ddf52, with the states of 120 to 200 ns, took 18.9 s and 20.2 s for a sample and 14 min 30 s in all.

tests/test_linearity_bench.py runs the deck at tt around build/cdac10_ext.spice with the kit's models. At `reltol=1e-5 abstol=1e-13 vntol=1e-7` the weights agree with the deck's own settings within 0.001 LSB. With the two top-plate switches replaced by ideal switches the weights agree with the capacitances summed from the extracted netlist within 0.0012 LSB. With the drawn switches bit 9 reads 0.0136 LSB above the summed capacitances, because the drain junction of the top-plate switch is a capacitance on the top plate that depends on its voltage and that the sums leave out. That test case asks for 0.005 LSB and is kept as a listed miss. At ff and 85 C the drawn and the ideal switch differ by at most 0.0143 LSB (bit 9), the same pattern as at tt, so the off-switch leakage drops out. These figures come from a scratch run of the test's decks with the 80 ns states on the extracted block of 4ecd582; with the earlier states they were 0.0011, 0.013 and 0.0142 LSB.

## Noise testbench

benches/cdac10/noise.sp holds the extracted block in the sampling phase, with both inputs at mid-range, and takes `.noise` on the charge that each top plate holds. That charge over the plate's whole capacitance is `v(TOPx) - sum(C_k / C_total * v(Bx<k>))`, formed by a noiseless B source for each side. The shares `C_k / C_total` are measured first by a transient in the same deck. It samples `VREFN`, steps each bit up and back down on both sides at once with the top plates floating, and sets each share as the mean step over VREF through a DC source that the B source reads. The shares of one side add up to 0.986 at tt, because the wiring to `VSS` and the top-plate switch take the rest of the top plate's capacitance. The noise is integrated from 1 kHz to 10 THz on each side and on the difference of the two, and again to 20 THz. `python3 -m cacmatch.post noise` prints `vn_diff_mv` and fails when doubling the upper frequency moves the result by 1 % or more, or when the two sides do not add in power within 10 %.

Above about 1 THz the kit's models leave a flat floor near 0.9 pV/√Hz on the charge-referred output, so the result grows slowly with the upper frequency. Integrating to 10 THz and to 20 THz differs by 0.57 % at tt. The planted fault `ktc_cut` needs the high limit, because its top plate of about 22 fF makes a network with poles up to several hundred GHz. A version of the fault with five units moved by 1.5 % when an upper frequency of 100 GHz was doubled.

## Settling testbench

benches/cdac10/settling.sp samples mid-range on both sides. After the top-plate switches open, side P holds bit 8 up and every other bit down, and side N the complement, so the top plates sit near a quarter and three quarters of VREF. At t0 the P-side MSB switches up and the N-side MSB down, with 100 ps edges and the down switch opening 1 ns before the up switch closes. Each top plate then crosses to the other quarter, so neither comes near a supply and the top-plate switch stays off. The deck writes both top plates, both MSB gates and the references with `wrdata`. `python3 -m cacmatch.post settling` takes t0 where the later gate crosses half its swing, the LSB of each side as VREF/1024, and the final value as the last sample 200 ns after t0. It prints `msb_settle_ns`, the later of the times after which each top plate stays within 0.25 LSB of its final value. It refuses a record that ends sooner after the settling instant than the settling time itself.

## Figures of the noise and settling rows

The same run of `.ci/run` on commit 4ecd582 gave the rows below, as the run of d5ddf52 had before the linearity states were shortened. The column sqrt(2kT/C_top) is the hand figure that the next paragraph describes.

| corner | `ktc_noise` (mV) | sqrt(2kT/C_top) (mV) | `msb_settling` (ns) |
| --- | --- | --- | --- |
| tt | 0.0373 | 0.0348 | 16.3 |
| ss | 0.0337 | 0.0318 | 22.3 |
| ff | 0.0428 | 0.0398 | 14.5 |

The fault `ktc_cut` is caught at 0.523 mV at tt, 0.488 mV at ss and 0.581 mV at ff in the same run.

C_top is summed from the units and the plain capacitors on each top plate in the extracted netlist, 6860 fF a side at tt. tests/test_noise_settling.py holds every corner within 10 % of this figure. The bench reads 6 to 7 % above it because the input gates' PMOS gives more than thermal noise in the kit's models. In a scratch run at tt with 1 pF on one switch of 3.47 µm at zero drain voltage, the PMOS gave 88.3 µV and the NMOS 65.3 µV, against 64.4 µV for kT/C. The same test holds the settling time at ss within 30 % of ln(2048) time constants of the MSB's slower switch, measured on the kit's models at ss (413 Ω), with the MSB's units and wiring (6356 fF). That is 20.0 ns against the bench's 22.3 ns.

## Weights of a netlist

`cacmatch weights NETLIST` measures every bit weight of a netlist by charge sharing in ngspice. It writes a deck around the netlist with the kit's corner libraries (`--corner tt`, `ss` or `ff`), holds every switch gate off, floats the top plates, and steps each bottom plate from `VREFN` to `VREFP` and back with an ideal source. The weight of a bit is the mean of its up and down steps over the side's whole step. The command prints each weight in LSB with its error against 2^k, and max |DNL| and |INL| from the model of cacmatch/model.py.

    cacmatch weights build/cdac10_ext.spice

The defaults follow the project's names: `TOPP` with `BP<k>` and `BPT`, `TOPN` with `BN<k>` and `BNT`, and the differential weight is the mean of the two sides, as in the linearity testbench. A bottom plate inside the cell (Magic names it `bp[k]`) is brought out as a port in a copy of the netlist. `--top NET --bottom NET ...` measure a single-ended array drawn elsewhere, with the bit nets given from the LSB, and `--termination NET` names its termination. Without one the LSB is the bits' whole step over 2^N − 1. Ports that the command does not know are tied to 0 V, and a kit device with `m=` counts as that many units. The command exits 2 on a missing net, an unparsed line, an ngspice error, a missing measurement or a weight that is not positive.

On the extracted block at tt it agrees with the linearity testbench within 0.0012 LSB (the weights of doc/cdac10.md, from the run of 4ecd582). Against the capacitances summed from the netlist bit 9 reads 0.0126 LSB high, for the reason given under the linearity testbench. tests/test_weights.py keeps that case as a listed miss.

## Sensitivity

`cacmatch sens PLAN` studies where a plan's matching budget goes, with the numpy SAR model of cacmatch/model.py alone. No ngspice runs in it.

    cacmatch sens designs/cdac10.yaml

It prints a table and writes build/sens/NAME_sens.csv, with one line for each point of every sweep, and three plots. NAME_sens_bits.png shows the error each bit may carry and each bit's share of the mismatch. NAME_sens_worst.png shows DNL and INL against code for the worst mismatch sample, and NAME_sens_spectrum.png the spectrum of that sample. The limits come from the `dnl_nominal`, `inl_nominal`, `dnl_3sigma`, `inl_3sigma` and `sfdr` rows of signoff/NAME.limits.toml, or of signoff/cdac10.limits.toml when the plan has no file of its own (`--spec FILE` names another).

- **One weight at a time.** The error of each bit is swept in LSB, and max |DNL|, max |INL| and SFDR are recorded against it. The error that each bit may carry for the nominal DNL and INL limits is found by bisection for both signs, and the lesser sign is reported. The termination unit changes only the gain, so it is not swept.
- **Mismatch.** Every unit of the array (both sides of a differential plan) is drawn with the plan's A_C (`--ac` states another), over `--samples` samples (2000 by default, in sets of 40) from `--seed`. Mean plus three sigma is the 95th percentile over the sets, as in `cacmatch size`. Each bit's share of the variance of max |DNL| comes from the same normals with only that bit drawn.
- **Gradients.** A linear gradient in x and in y and a bowl are laid over the unit positions of the 2D and 1D patterns at the plan's pitch, with side N mirrored in x as placed. For each, the slope that keeps both nominal limits is found, for the plan's pattern and the other one. A figure past the slope at which the farthest unit reaches zero capacitance is marked, because it then holds only for the model's sums of each bit.
- **SFDR.** SFDR comes from a coherent FFT, with no window, of a -1 dBFS sine of `--cycles` cycles (401) in `--points` samples (4096). The command refuses a cycle count that shares a factor with the record length.

The run of the command above on commit a54ea20, with default options, took 9.5 s and printed these figures (abridged).

| figure | value |
| --- | --- |
| error allowed on any one bit | 0.25 LSB, DNL binding for every bit; INL alone would allow 0.50 LSB on the MSB |
| share of the variance of max \|DNL\| | 0.495 on the MSB, 0.253 on bit 8, close to 2^k / 1023 on every bit |
| max \|DNL\|, mean + 3 sigma | 0.315 LSB (mean 0.115, sigma 0.055), against `dnl_3sigma` of 0.5 LSB |
| max \|INL\|, mean + 3 sigma | 0.206 LSB (mean 0.093, sigma 0.032), against `inl_3sigma` of 1 LSB |
| SFDR over 2000 samples | median 79.84 dB, 5th percentile 77.91 dB; with ideal weights 79.25 dB |
| linear gradient in x | cancelled by both patterns, because side N mirrors side P |
| linear gradient in y | 2D: beyond the 18755 ppm/µm at which a unit reaches zero; 1D: 4689 ppm/µm |
| bowl | 2D: 19.3 ppm/µm²; 1D: 2.54 ppm/µm², a ratio of 7.6 |

The mismatch figures carry no allowance for systematic error. `cacmatch size` adds 0.1 LSB for it and takes 200 sets, and reports 0.432 LSB. The 2D pattern is point-symmetric about the array centre, which cancels a linear gradient on every bit but bit 0 and the termination. They are single units on either side of the centre, half a pitch off it in x and in y, so bit 0 alone feels a linear gradient, and only slightly. In x the mirrored side N cancels even that.

tests/test_sens.py and tests/test_model.py check the study against second methods. A synthetic sine with a third harmonic of known size gives the SFDR worked by hand within 0.1 dB. On the 1D pattern a linear gradient in y gives the INL that a hand calculation from bit 0's centroid offset predicts, the other bits being point-symmetric there too, and the tolerances of the two patterns stand in the ratio of bit 0's offsets, 15.5 pitches against 0.5. The tests also hold a case just past each limit, picks of the worst bit, code and sample in both orders, and a missing plan, a garbled plan and a cycle count that is not coprime, each of which must fail.

## Agreement case

tests/cases/cdac8_ideal.spice is an 8-bit single-ended array of ideal 10 fF capacitors with a termination unit. Each switch is a resistor in series with a voltage-controlled switch. The MSB's switches are 300 Ω up, 200 Ω down and 100 Ω on the input, and each lower bit's scale by its weight up to 9600, 6400 and 3200 Ω. The top-plate switch is 50 Ω. The case is never signed off. `python -m cacmatch.agreement --write` generates it, and a test requires the committed file to equal the generator's output. `python -m cacmatch.agreement` prints the table below. `make test` runs the same comparison in tests/test_agreement.py and prints the table at its end.

For each figure the tool predicts from the netlist as read, and ngspice simulates the same netlist.

| figure | prediction | simulation | band |
| --- | --- | --- | --- |
| weights, no mismatch | C_k / C_total | charge sharing, each bit stepped with the top plate floating | 1e-4 relative |
| DNL and INL for a fixed set of unit errors (seed 8, sigma 1 %) | the model on the erred weights | all 256 levels of a counter, then the same endpoint fit | 0.01 LSB at every code |
| sampled noise | sqrt(kT/C) on the whole array at 27 C | `.noise` of the sampling phase, integrated to 10 THz | 5 % |
| settling of the MSB step to 0.25 LSB | the exact step response of the RC network (cacmatch/model.py `step_settling`) | transient of the top plate | 5 % |
| switching energy, mean over every code | closed form below | conventional conversions of all 256 codes, charge drawn from `vrefp` | 2 % |
| mean + 3 sigma of max \|DNL\|, 40 samples of A_C 2 %·µm on a 2 µm unit | the model's 95 % interval over 2000 sets of 40 | 40 fixed-seed `agauss` samples | inside the interval |

The closed form of the energy of a conventional single-ended conversion, averaged over every code, is ½ · Σ_{i=1..N} 2^(N+1−2i) · (2^i − 1) · C_u · VREF², which is 2.443 pJ here.

The run of `.ci/run` on a clean clone of commit a54ea20, held to two cores with `taskset -c 0,1`, gave the table below.

| figure | predicted | simulated | band | apart |
| --- | --- | --- | --- | --- |
| weights, no mismatch (bit 2, the worst of 9) | 0.015625 | 0.015625 of C_total | 1e-4 relative | 2.8e-8 relative |
| max \|DNL\| for fixed unit errors (code 87) | 0.139033 LSB | 0.139033 LSB | 0.01 LSB at every code | 6.1e-7 LSB at the worst code |
| max \|INL\| for fixed unit errors (code 200) | 0.115971 LSB | 0.115988 LSB | 0.01 LSB at every code | 2.5e-5 LSB at the worst code |
| sampled noise | 40.234 µV | 40.222 µV | 5 % | 0.03 % |
| MSB settling to 0.25 LSB | 1.48487 ns | 1.48484 ns | 5 % | 0.002 % |
| switching energy, mean over every code | 2.44322 pJ | 2.44117 pJ | 2 % | 0.08 % |
| mean + 3 sigma of max \|DNL\|, 40 samples | 95 % interval 0.3237 to 0.4938 LSB | 0.4224 LSB | inside the interval | inside |

In the same run one Monte Carlo sample took 30.8 µs in the numpy model and 193 ms in ngspice (the median of 40), a ratio of 6251 against the goal of 1000. The ratio is printed and not tested, because it rests on wall time.

ngspice 45 takes a voltage-controlled switch as open in `.ac` and `.noise`, whatever its control voltage. tests/cases/switch_ac.sp holds 1 kΩ into 1 pF through a closed switch, which should give a gain of 0.99998 at 1 MHz and 64.36 µV of noise, and ngspice gives 1.59e-7 and 20.4 µV. The noise deck therefore replaces each switch by a resistor of its state in the sampling phase. `tests/test_agreement.py::test_ngspice_closes_a_switch_in_ac` and `tests/test_agreement.py::test_sampled_noise_with_the_switches_as_drawn` (7.72 µV against 40.23 µV) stay in as listed misses. The blocks of the project have transistor switches, so their noise bench is not touched by this fault.

The settling comparison bears on `cacmatch size`. The size command times the MSB as its up switch into the MSB's own capacitance. On this case that gives 2.40 ns to 0.25 LSB, against 1.48 ns for the whole network, because the floating top plate puts the rest of the array in series with the MSB. On the ideal array the rule is conservative by a factor of 1.6. On the extracted cdac10 at ss it gives 20.0 ns against the bench's 22.3 ns (see Figures of the noise and settling rows), where the kick onto every other bottom plate slows the step. So it is an estimate there, not a bound.

## Machine tools

These tools come with the machine and are not installed by the project. `PDK_ROOT` must point at the folder that holds ihp-sg13g2.

| tool | used for |
| --- | --- |
| KLayout (`klayout`) | runs the kit's SG13_dev cmim, nmos and pmos PCells for the unit and the switches |
| Magic and Netgen | extraction and LVS inside signoff |
| ngspice | simulation of the extracted netlist |
| `signoff` | the sign-off command |

A design is signed off only when the last line of `signoff run signoff/NAME.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, and the design is then not signed off. `make extract` runs `signoff extract signoff/DESIGN.toml` for the block and its arrays and copies each netlist from build/extracted/ to build/DESIGN_ext.spice and build/DESIGN_array_ext.spice.

CI runs .ci/run, which creates the virtual environment, builds every layout from a clean build/, runs `make test` and then the whole sign-off of cdac10 and of cdac8. It fails when the tests or either sign-off fail, and closes with the wall time of one Monte Carlo sample of each linearity testbench, signoff/pending, tests/misses.txt and the time of each stage.
