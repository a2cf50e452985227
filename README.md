# cacmatch

cacmatch sizes, places, routes and verifies binary-weighted capacitor DACs for SAR ADCs on the IHP SG13G2 kit. The units are `cap_cmim` MIM capacitors and the switches are `sg13_lv_nmos` and `sg13_lv_pmos` devices. It serves every resolution from 4 to 12 bits, single-ended or differential. The project's own blocks are cdac10, the 10-bit differential CDAC at 1.2 V of designs/cdac10.yaml, and cdac8, the 8-bit differential CDAC at 1.2 V of designs/cdac8.yaml. Both are signed off with the same rows. cdac12, a 12-bit split array with a bridge capacitor and one redundant step, is sized and studied (designs/cdac12.yaml, see Split array) but not yet laid out, and `cacmatch place`, `cacmatch verify` and the bench generator refuse its plan.

The history of the design and the figures of earlier runs are kept in doc/history.md.

## Install

    make venv

`make venv` creates the virtual environment in .venv and installs the package there with its test extra. The interpreter that creates it is set by `PYTHON` and must be Python 3.11 or later. Both `make` and `make test` create the environment when it is missing. `pip install -e .` installs the package into an environment of one's own instead. The package takes numpy, gdstk, klayout, PyYAML, sympy and matplotlib from PyPI, and the test extra adds pytest.

KLayout, Magic, Netgen, ngspice and `signoff` come with the machine and are not installed by the project. `PDK_ROOT` must point at the folder that holds ihp-sg13g2 (see Machine tools).

## Commands

A block goes from its specification to its sign-off by the commands below, in this order.

### cacmatch size

    cacmatch size --kit ihp-sg13g2 --bits 9 --vref 1.2 --diff --ktc-max 0.35m --dnl3s 0.5

The command reads the kit's models and mismatch library and the limits of signoff/NAME.limits.toml, or those of signoff/cdac10.limits.toml when the plan's name has no file of its own (`--spec FILE` names another). It writes the plan, here designs/cdac9.yaml, with the unit, the pitch, the pattern, A_C, every switch width and the predicted figures. `--loads FILE` sizes the switches with the wiring on each bottom plate (see make extract and make loads). `--booster` gives the plan bootstrapped input NMOS and a bootstrapped top-plate switch, two boosters a side (`booster: true` under `switches`). Both halves of every input gate then scale with the whole load of their plate, wiring included, as the up and down switches do, and the top-plate switch is sized with its gate VDD above VCM to a sixteenth of its time-constant target. cdac10 is sized with it. Sizing of cdac10 gives the method.

    cacmatch size --kit ihp-sg13g2 --bits 12 --vref 1.2 --diff --ktc-max 0.2m --dnl3s 0.5 --split 6

`--split LOWER` plans a split array of LOWER bits behind a bridge capacitor and one redundant step, here designs/cdac12.yaml (see Split array). Its input switches and upper top-plate switch are boosted as with `--booster`. `--cp VALUE` gives the parasitic of the lower top plate for the bridge (20 fF when it is not given), one dummy ring surrounds each sub-array unless `--dummy-rings` says otherwise, and the upper unit is searched up to 40 µm (`--largest`).

### cacmatch sens

    cacmatch sens designs/cdac10.yaml

The command reads a plan and studies where its matching budget goes. It writes build/sens/NAME_sens.csv and three plots beside it (see Sensitivity).

### cacmatch place

    cacmatch place designs/cdac9.yaml

The command reads a plan and writes the block and its arrays into build/ as GDS, schematic and a picture of the unit pattern (see Layout). `--centroid 1d` places the row-wise ABBA pattern instead of the 2D common centroid, for comparison, and `--dummy-rings N` sets the number of dummy rings.

### cacmatch centroid

    cacmatch centroid build/cdac10_array.gds --rings 2 --cell cdac10_array

The command reads a layout's GDS alone and checks the centroid of every weight and the dummy rings. It prints a table and its verdict, and exits 1 on a fault.

### make extract and make loads

    make extract DESIGN=cdac8
    make loads DESIGN=cdac8

`make extract` runs `signoff extract signoff/DESIGN.toml` for the block and its arrays and copies each netlist from build/extracted/ to build/DESIGN_ext.spice and build/DESIGN_array_ext.spice. The block must therefore have a configuration of its own in signoff/. `make loads` runs `cacmatch loads build/DESIGN_ext.spice` and writes designs/DESIGN_loads.yaml, the wiring on each bottom plate. For each bit it takes the larger side's sum of every plain capacitor on the bottom plate. That includes the coupling to other bottom plates, because those are held by their own switches while the plate settles.

The loads are a fixed point of the wiring. The plan is sized with the loads of its own extracted block (`make plan`), the block is placed and extracted again, and the loop ends when the new loads size the same plan. A test requires the committed loads of cdac10 to lie within 2 % of the current extraction. Block cdac8 shows the whole sequence.

### cacmatch weights

    cacmatch weights build/cdac10_ext.spice

The command measures every bit weight of a netlist by charge sharing in ngspice. It writes a deck around the netlist into build/weights/ with the kit's corner libraries (`--corner tt`, `ss` or `ff`), holds every switch gate off, floats the top plates, and steps each bottom plate from `VREFN` to `VREFP` and back with an ideal source. The weight of a bit is the mean of its up and down steps over the side's whole step. The command prints each weight in LSB with its error against 2^k, and max |DNL| and |INL| from the model of cacmatch/model.py.

The defaults follow the project's names: `TOPP` with `BP<k>` and `BPT`, `TOPN` with `BN<k>` and `BNT`, and the differential weight is the mean of the two sides, as in the linearity testbench. `--bits` gives the number of bits of those names (10 by default). A bottom plate inside the cell (Magic names it `bp[k]`) is brought out as a port in a copy of the netlist. `--top NET --bottom NET ...` measure a single-ended array drawn elsewhere, with the bit nets given from the LSB, and `--termination NET` names its termination. Without one the LSB is the bits' whole step over 2^N − 1. Ports that the command does not know are tied to 0 V, and a kit device with `m=` counts as that many units. The command exits 2 on a missing net, an unparsed line, an ngspice error, a missing measurement or a weight that is not positive.

The command also reads the netlists that the kit's own KLayout LVS deck writes. There a unit is a `C` device of model `cap_cmim` with `w`, `l`, `A`, `P` and `m`, and net names are escaped (as in `\$3`).

    cacmatch weights tests/cases/klayout_lvs_cdac4se_array.cir --top TOPP \
        --bottom 'BP<0>' 'BP<1>' 'BP<2>' 'BP<3>' --termination BPT

tests/cases/klayout_lvs_cdac4se_array.cir is a 4-bit single-ended array written by `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py`. `cacmatch weights` on it and on the project's own schematic of the same array (tests/cases/cdac4se_array_schematic.spice), run at commit 4db0a96, printed the same weights to six decimals, 1, 2, 4, 8 and 1 LSB, because the KLayout deck extracts no wiring. tests/test_weights.py requires them to agree within 1e-4 relative. The kit's KLayout LVS deck does not read the project's `XC... cap_cmim` schematic lines as devices, so its comparison against the project's schematic reports a mismatch. The project's LVS is signoff's (Netgen), which passes.

### python -m cacmatch.benches

    python -m cacmatch.benches designs/cdac9.yaml

The generator reads a plan of 4 to 12 bits, single-ended or differential, and writes benches/NAME/linearity.sp, noise.sp, settling.sp, energy.sp, sfdr.sp and track.sp around the extracted block (`make benches`, `--out` names another folder). The decks of cdac10 and cdac8 are committed, say in their second line what generated them, and a test requires the generator to write them unchanged.

### cacmatch verify

    cacmatch verify designs/cdac10.yaml

For cdac10 the command runs `signoff run signoff/cdac10.toml` unchanged and writes doc/cdac10.md, and a plan of cdac8 runs signoff/cdac8.toml in the same way. Any other plan must have been written by `cacmatch size` and built by `cacmatch place`. For such a plan the command writes a configuration under build/verify/NAME/ and runs signoff on it. The configuration holds the limits of the plan's own specification (the values given to `cacmatch size`, and cdac10's rows for the rest), the kit's tt, ss and ff corners, 40 samples and the generator's decks of the plan other than the SFDR testbench, which has no row there. The command says that the run characterises the plan and is not the project's sign-off. The configuration also holds the project's six faults of signoff/cdac10.toml, each built by placing the plan, so the same faults run on every design. The command shows signoff's output as it comes. `signoff run` leaves out a testbench that no row uses, so the command then runs every such testbench that the datasheet reads (the track testbench today) with `signoff sim CONFIG track --samples 0` into build/track/NAME, at every corner of the configuration, and shows that output too. It writes the datasheet, into doc/NAME.md for a block of the project and into build/verify/NAME/NAME.md for any other plan, ends with signoff's last line and exits with signoff's exit code.

The datasheet is not written when the sign-off wrote no report of its own, when `signoff sim` fails, or when a corner of the track testbench has no run or printed no single `track_settle_ns`. The command then exits non-zero, and where the sign-off had exited 0 its last line names the verdict and what went wrong instead of repeating the verdict, for example:

    cacmatch verify failed after the sign-off's verdict PASS: there is no run at ff in build/track/cdac10/spec/track

A datasheet that can't be written for another reason ends the same way, with the datasheet writer's message.

In `.ci/run` on a clean clone of commit 4db0a96, held to two cores, sizing (20 model sets, 40 unit samples), placing and verifying the 6-bit single-ended plan cdac6se took 77 s and ended in SIGNOFF PASS, every row met at tt, ss and ff and over 40 samples. On the same clone, after that run, `cacmatch verify designs/cdac10.yaml` and `cacmatch verify designs/cdac8.yaml` each ended in SIGNOFF PASS and wrote doc/cdac10.md and doc/cdac8.md, the committed datasheets. The comparison with the earlier run in doc/cdac10.md was then added by `python -m cacmatch.datasheet --design cdac10 --earlier ...`. doc/cdac10.md was written again, with its SFDR section, by `python -m cacmatch.datasheet --design cdac10 --earlier ...` from the sign-off of `.ci/run` on a clean clone of 9650fc9 on eight cores, after a fast-forward of that clone to b32b648, whose commits since 9650fc9 change only documents. Every binding row of that run equals the run of 4db0a96. With the cheaper decks, the committed doc/cdac10.md and doc/cdac8.md and their plots were written last by the datasheet stages of `.ci/run` on a clean clone of 8d113b0 held to two cores with an empty HOME, whose sign-offs ended in SIGNOFF PASS, and copied from build/datasheet/. They hold the track phase at every corner, and doc/history.md keeps their figures against those of the datasheets before, which `cacmatch verify` wrote on a clean clone of 2476767.

## Makefile targets

| command | result |
| --- | --- |
| `make` | builds every signed-off block (cdac10 and cdac8) from source into build/ |
| `make block` | builds the block `DESIGN` alone |
| `make plan` | writes designs/DESIGN.yaml again with `cacmatch size` from the specification (for cdac12, the split array with `--split 6` and a noise limit of 0.2 mV) |
| `make loads` | writes designs/DESIGN_loads.yaml, the wiring on each bottom plate, from the extracted block |
| `make benches` | writes the testbench decks of the plan into benches/DESIGN/ |
| `make test` | runs the tests in tests/ |
| `make centroid` | checks the centroid of every weight and the dummy rings, from the GDS alone |
| `make extract` | extracts the block and the arrays into build/DESIGN_ext.spice and build/DESIGN_array_ext.spice |
| `make report` | extracts the layout of cdac10 and writes doc/cdac10_array.md, the study of its capacitances |
| `make signoff` | builds the layout when needed and runs `signoff run signoff/DESIGN.toml` |
| `make verify DESIGN=...` | calls `cacmatch verify designs/DESIGN.yaml` |
| `make track` | runs the track testbench of `DESIGN` with `signoff sim` at every corner into build/track/DESIGN |
| `make datasheet` | writes doc/DESIGN.md and its plots from the last sign-off run in build/signoff/DESIGN and the track runs in build/track/DESIGN |
| `make methods` | runs each cheaper deck of `DESIGN` beside the deck it replaced on the extracted block and writes doc/DESIGN_methods.md (see Cheaper decks) |
| `make clean` | removes build/ |

`DESIGN` is cdac10 unless it is set, as in `make signoff DESIGN=cdac8`. A second `make` does nothing until a source file or the plan changes.

## Blocks and datasheets

cdac10 and cdac8 are signed off with the rows of signoff/cdac10.limits.toml and signoff/cdac8.limits.toml. A design is signed off only when the last line of `signoff run signoff/NAME.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, and the design is then not signed off.

Every row holds at six corners. The limits files lock tt, ss and ff, and the configuration of each block (signoff/NAME.toml) adds three crossing corners.

| corner | transistors | passives | temperature | supply |
| --- | --- | --- | --- | --- |
| tt | tt | typical | 27 C | 1.2 V |
| ss | ss | wcs | 0 C | 1.08 V |
| ff | ff | bcs | 85 C | 1.32 V |
| `ss_bcs` | ss | bcs | 0 C | 1.08 V |
| `ff_wcs` | ff | wcs | 85 C | 1.32 V |
| `ff_low` | ff | typical | 85 C | 1.08 V |

Both blocks met every row at all six corners in `.ci/run` on a clean clone of commit 4db0a96 and again in the runs of `cacmatch verify` that wrote their datasheets. The crossing corners moved no row to a new worst except the nominal linearity: at `ss_bcs` cdac10 reads 0.0282 LSB of DNL and 0.0171 LSB of INL, against 0.0272 and 0.0166 LSB at ff, the worst of the three locked corners, and cdac8 reads 0.0283 LSB of INL at `ss_bcs`. The noise stays worst at ff (0.0428 mV for cdac10, 0.0859 mV for cdac8) and the settling at ss (22.30 ns and 22.14 ns). doc/cdac10.md and doc/cdac8.md give every row at every corner, and doc/cdac10.md compares its rows with the run of 1c798d5 at three corners.

The linearity, noise and settling testbenches measure their rows on the extracted block, and the energy testbench feeds the `switching_energy` row (see Testbenches).

| document | contents |
| --- | --- |
| doc/cdac10.md | datasheet of the block: the drive and the conversion time under which its figures hold (written in doc/cdac10_use.md, which the datasheet of any block with the SFDR testbench needs), ports, switch sizes, the linearity rows at each corner and over mismatch, weights, DNL and INL against code, the noise and settling rows, the MSB settling waveform at ss, the switching energy, and the SFDR and the largest of the six device voltages at six corners with the spectrum at the worst corner and the attempts at the sampling network |
| doc/cdac8.md | the same for cdac8 |
| doc/cdac10_array.md | extracted capacitances of the arrays, bit errors, systematic DNL and INL, and the time of one transient |
| doc/design_review.rst | the findings of the plan's review, with the test or run that covers each |
| doc/history.md | the first sizing, the studies and the figures of earlier runs |

### Sizing of cdac10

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

The wiring comes from designs/cdac10_loads.yaml. The trunks run under the Metal5 plates of other bits, so the wiring is large against the units (doc/history.md gives the figures of each bit).

The input gate is sized from the units alone, so the sampling time constant of 15.0 ns holds for the MSB's units only. With the wiring it is about 1.9 times as long on the MSB and about 5.6 times on bit 5, figures that follow from the loads and are not simulated. No row of the specification times the track phase. The gates did not fit beside the top-plate exit when they were scaled by the loads as well.

### Block cdac8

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

`cacmatch size` takes the limits of signoff/NAME.limits.toml when the plan's name has one, so cdac8 is sized against its own. The first plan has no wiring on its bottom plates. Its block, extracted, gives the loads, and `make plan` sizes the plan again with them (it adds `--loads designs/cdac8_loads.yaml`). The fixed point took two passes (see doc/history.md). The wiring is 685 fF on the MSB beside 806 fF of units, and 21 fF on bit 0 beside 6.3 fF. The unit is 2.00 µm, set by the router as for cdac10, so the array is 16 by 16 active units inside two dummy rings.

Every planted fault of cdac10 runs on cdac8 as well. The patch of `msb_unit_at_edge` takes the MSB unit nearest the centre, which is the unit it moved in cdac10 and moves the 8-bit MSB centroid by 0.072 pitch.

The tests hold the 8-bit block to the same second methods as cdac10 (tests/test_cdac8.py), on build/cdac8_ext.spice. The linearity bench at tt must agree with the weights summed from the extracted capacitances within 0.005 LSB, the noise bench at every corner within 10 % of sqrt(2kT/C_top) with C_top summed from the netlist, and the settling bench at ss within 30 % of ln(512) time constants of the MSB's slower switch at ss with its units and wiring. ln(512) is ln(2^(N+1)) at 8 bits, the MSB's step of VREF/2 to within 0.25 LSB of VREF/256, as ln(2048) is at 10 bits.

### Layout

`cacmatch place` builds the block `cdac10` and, as a cell of its own, the two capacitor arrays `cdac10_array`. Each array has 32 by 32 active units inside two dummy rings, and the two are placed as mirror images of each other. The switch rows lie along the bottom edges of the arrays, and every port is a labelled pin on the bottom edge of the block.

| file | contents |
| --- | --- |
| build/cdac10.gds | the block with both arrays, the switch rows, taps, buses and pins |
| build/cdac10.spice | its schematic, every unit its own `cap_cmim` and every switch its own device |
| build/cdac10_array.gds | the two arrays alone |
| build/cdac10_array.spice | their schematic, one `cap_cmim` for each active unit |
| build/cdac10_array.png | a picture of the unit pattern, one colour for each bit and grey for the dummies |

The ports of `cdac10` follow the table of doc/cdac10.md. The bit trunks also carry text labels (`BP<k>`, `BN<k>`, `BPT`, `BNT`), which the centroid check and the probes of a layout fault use.

Under each array the trunks leave the bottom edge on Metal3, drop to a Metal2 level of their own and cross to their bit's switch group. A group holds the PMOS to `VREFP` above the NMOS to `VREFN` in one column and the transmission gate in the next, with the bit's trunk between the two columns on the drain strips. The PMOS row lies in one NWell with its tie along the top, and a substrate tie runs under the NMOS row. Sources and shared gates go down on Metal3 to horizontal Metal2 buses (`VREFP`, `VINP` or `VINN`, `SAMPLE_B`, `SAMPLE`, `VREFN`, `VCM`, `TOPSAMPLE`, `VDD`, `VSS`), and the gates of each bit go down to their pins. The top-plate switch sits beside the top plate's TopMetal2 exit, which drops through a via stack onto its drains and goes on to the `TOPP` or `TOPN` pin. The VSS sheet of the dummy rings drops to the substrate tie and the `VSS` bus. With boosted input switches the input NMOS and the top-plate switch leave the NMOS row for a row of their own under the substrate tie, in two isolated p-wells (nBuLay under an NWell ring on VDD, the ring joining both into one wall between them) whose taps reach the buses `CB` (CAPBOT) and `TCB` (TCAPBOT), and a Metal1 strip takes the ring's tie to the VDD drop.

Each device is the kit's `nmos` or `pmos` PCell, made by `klayout -zz -r` in one run for all sizes, with fingers of at most 4 µm. The generator joins the fingers: sources to a Metal1 bar below the active, gates through a poly bar with one contact a finger above it, drains through Via1 onto a Metal2 strip. A finger width is the plan's width over the number of fingers, rounded up to 10 nm, because the PCell draws no contacts on a narrower finger that is not a multiple of 10 nm. The schematic gives the drawn width. The kit's PCell loader writes and deletes files of fixed names in the temporary folder, so every KLayout run gets a temporary folder of its own under build/cells.

The layout is drawn and routed with gdstk (from PyPI), and the unit and switch cells come from the kit's own PCells run in KLayout. The project plan names both, so no other package stands in for either. The picture of the unit pattern and the plots of the datasheets are drawn with matplotlib.

The cells are built one on another. cacmatch/layout.py places the units of one side, their branches, trunks, top plate, shields and dummy wiring (`NAME_array_side`), and writes the arrays alone. cacmatch/switches.py draws the switch half of one side under that array (`NAME_switches`). cacmatch/block.py places the arrays and the switch half, mirrors both for side N, and labels the pins.

### Booster

`python -m cacmatch.booster designs/cdac10.yaml --build DIR` draws the bootstrapped gate driver of doc/cdac10_sfdr_attempts.md as a cell of its own, with its schematic, from kit PCells: fifteen transistors in one row under a 19 µm by 19 µm `cap_cmim` boost capacitor, the PMOS on the boosted node in an NWell tied to CAPTOP and the others in an NWell on VDD. XMINPUT and XMFOLLOW sit in an isolated p-well on CAPBOT and XMCASCODE and XMHOLD in one on MID, with one NWell ring on VDD round both and a wall between them, because the boosted gate reaches about VIN + VDD and an NMOS on it or with its drain on it cannot have its bulk on VSS. The inner nets CAPTOP, PGATE, IDLE, MID and FAST are labelled, so extraction keeps their names, and the seven ports, CAPBOT among them, reach the bottom edge on Metal3. tests/test_booster.py checks the devices, the labels, the three NWells and the two isolated p-wells.

With `booster: true` in the plan, `cacmatch place` puts the cell twice in each switch half, left of the switch row and the array, so the mirror gives side N its own. The first drives the input NMOS from VIN, SAMPLE and SAMPLE_B on a bus G between VIN and SAMPLE_B. The second, further left, drives the top-plate switch from VCM, TOPSAMPLE and TOPSAMPLE_B on a bus GT beside TOPSAMPLE, because a gate on TOPSAMPLE has only VDD/2 of drive at VCM. TOPSAMPLE_B is a port after TOPSAMPLE and must be its complement. The boosted gates are ports too, GP, GN, GTP and GTN. No circuit outside the block drives them, and the noise testbench holds them. The inner nets of the input booster are CAPTOPP, CAPBOTP, PGATEP, IDLEP, MIDP and FASTP on side P, those of the top-plate booster TCAPTOPP to TFASTP, and the same with N on side N. The devices are XMBPCHARGE to XMBPKEEP and XCBP, and XMBTPCHARGE to XMBTPKEEP and XCBTP. CAPBOT of the input booster is also the bulk of the input NMOS of its side, and TCAPBOT that of the top-plate switch, so each follows the switch's source while the block tracks and sits at VSS in the hold. tests/test_block_booster.py checks the schematic, the pins, the labels and the twelve isolated p-wells of the block.

## Sizes and blocks

`cacmatch size` and `cacmatch place` serve every resolution from 4 to 12 bits, single-ended or differential. An even N gives a square of 2^(N/2) by 2^(N/2) active positions, and an odd N a rectangle of 2^((N+1)/2) columns by 2^((N-1)/2) rows, both inside the dummy rings. The 2D pattern keeps its rules on both shapes: every bit of two or more units is point-symmetric about the centre, every bit of four or more units has the same count in each quadrant, and bit 0, bit 1 and the termination take the four central positions. A 3-bit or 13-bit plan is refused with the range named.

The rest follows the plan rather than cdac10.

- **Trunk tracks.** Each column needs a trunk track for every bit that has a unit in it. The 2D pattern needs 4 tracks up to 7 bits, 6 from 8 to 11 bits and 8 at 12 bits. The placer draws at least 6, half of them on each side of a unit's centre, and `cacmatch size` grows the unit until the tracks fit under its plate.
- **Switch row.** The switch groups are spread under the array when they fit there, as on cdac10. Where they do not, the row runs on past the array's outer edge, and the buses, taps and the `VSS` drop go with it. A trunk keeps clear of every trunk exit, which can push the row further out, and the groups end short of the top-plate switch, which grows with the array (134.73 µm in 34 fingers in the 12-bit plan below). In the sweep below the block reaches 12.1 µm past the array at 4 bits, 7.9 µm at 6 bits and 0.4 to 2.7 µm at 5, 7, 8, 9, 11 and 12 bits, against 0.3 µm on cdac10.
- **Single-ended.** A single-ended plan builds one array with its switch half, the pins of side P and the shared pins. Its NWell and taps close at the far end rather than join a mirrored half.

`tests/test_sizes.py` sizes (with 20 model sets and 40 unit samples) and places every N from 4 to 12 differential and 5, 6 and 9 single-ended in every `make test`. It requires every view to be written, `cacmatch centroid` to pass on each array, each side of each schematic to hold 2^N units with the termination and four switches on each bottom plate, and every port to be labelled on the bottom edge. In `.ci/run` on a clean clone of commit 15990ff, held to two cores with `taskset -c 0,1` and run with an empty HOME, the sweep took 96 s of wall time, 27 s of it for the 12-bit plan, within 422 s of `make test`.

The same twelve plans, sized and placed by commit 15990ff, passed DRC and LVS in `signoff run --only drc,lvs` on a scratch configuration under build/ that named each block and its arrays, apart from DRC at 12 bits. There the kit's recommended rule MIM.gR (at most 174800 µm² of MIM a chip) reported 201421 µm². The layout that signoff checked (build/signoff/cdac12/drc/checked.gds) holds the block and the arrays cell together, 18496 MIM shapes, while the block alone holds 9248 units of 3.30 µm, 100711 µm². That run is not part of `make test` or CI.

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
| 12, split (designs/cdac12.yaml) | 27.85 µm upper, 4.88 µm lower | 29.29 µm and 6.32 µm | 8 by 8 in each sub-array, 10 by 10 with the ring, and the bridge | 182883 µm² | 10.4 µV at tt, 9.5 at ss, 12.0 at ff | 0.500 and 0.355 LSB | 151.762 pJ |

The split plan's row is that of `make plan DESIGN=cdac12` on the tree of commit 3aa3760, with `--ktc-max 0.2m` from the limits of cdac12 rather than the 0.35 mV of the rows above, and its DNL and INL are in LSB of VREF / 4159 (see Split array). Its area is that of both sides' sub-arrays and bridges, against 216640 µm² for the binary plan above with its two rings.

## Split array

cdac12 is planned as a split array on each side. The upper sub-array holds 64 units of C_H on the top plate: bits 11 to 6 with 32, 16, 8, 4, 2 and 1 units, and one more unit for the redundant step R. The lower sub-array holds bits 5 to 0 with 63 units of C_L on an inner net, and the bridge capacitor C_B joins that net to the top plate. With a parasitic C_p on the inner net, a lower unit is worth exactly one 64th of an upper unit when

    C_B = C_H · (63 · C_L + C_p) / (64 · C_L − C_H)

so C_L must be more than C_H / 64. With no parasitic the lower units and the bridge add up to the least capacitance at C_L = C_H / 32, where C_B is 63/32 of C_H.

A conversion takes 13 decisions, whose digital weights are 2048, 1024, 512, 256, 128, 64, 64 (R), 32, 16, 8, 4, 2 and 1. They add to 4159, so the LSB is VREF / 4159. Bit 5 stays up through the six upper decisions and is released before R, which raises every upper level by 32 LSB above the decided weights. A decision of bits 11 to 6 that is wrong by up to 32 LSB in either direction is then corrected by the later decisions, while R and the lower bits have no redundancy. The output code is the sum of the decisions times their digital weights, which is the input in LSB rounded down, from 0 to 4095.

### Model

cacmatch/model.py converts with any analog weights, any digital weights and a level shift (`model.Scheme`), and the binary plans go through the same code with one decision a bit. The code only changes where an input meets a level that some decision compares with, and there are 2^13 − 1 of those for 13 decisions. The transition of code c is the measure of the inputs from zero whose code is below c. Where the transfer function rises this is the least input that gives c or more, and a missing code gets the transition of the next one. An analog error on a redundant decision can make a code come back after a larger one, and the measure then counts every input that gives it, as the histogram of a ramp would. DNL and INL are taken over codes 0 to 4095 with an endpoint fit. The model's conversion of the ideal weights gives every code from 0 to 4095 exactly once, and tests/test_model.py holds a decision error of 32 LSB at bits 11 and 6 corrected in both directions and 33 LSB not.

### Sizing of cdac12

`cacmatch size` runs two more symbolic checks for a split plan before it sizes anything. The first solves the charge balance of both floating top plates for the bridge and requires the formula above, a denominator that changes sign at C_L = C_H / 64, and the least sum at C_L = C_H / 32. The second requires each of the 13 weights to be at most the sum of the later ones plus one, and finds a redundancy of 64 LSB at every upper bit and none at R and below.

The upper unit is the least that meets the same statistic as a binary plan. The model draws every unit of both sides, a capacitor of n units as one normal of variance n, and the bridge as one device, each with the sigma of its own area at the kit's A_C. It needs the 95th percentile over 200 fixed-seed sets of 40 samples of mean plus three sigma of max |DNL| and |INL|, plus 0.1 LSB for systematic error, to meet `--dnl3s` and the `inl_3sigma` row of signoff/cdac12.limits.toml. For each upper unit it tries, the lower unit is the square on the 5 nm grid nearest C_H / 32 (or the least that the router takes), and the bridge is the square nearest the formula at tt with the stated C_p, so the model draws the array as it would be built. The command refuses a plan whose MIM area, both sides with their rings and bridges, is above the kit's recommended total MIM.gR of 174800 µm², or one with a device above MIM.g, 5625 µm². The plan loader refuses a split plan whose digital weights break the redundancy rule, or whose lower unit is at most the upper unit over 64 at any corner.

The bridge needs C_p before the layout exists, so the plan states 20 fF at every corner until the extraction gives it. The bridge is set at tt, and the MIM capacitances move by about 10 % at ss and ff while the stated C_p does not, so the span of the lower sub-array is off by a few hundredths of an LSB there. The input switches and the upper top-plate switch are boosted, as on cdac10. The switch of the lower top plate is a plain `sg13_lv_nmos` with its gate at VDD, sized to the sampling time constant with the lower units, the parasitic and the bridge as its load. The plan has no bottom-plate wiring yet, because there is no layout to extract it from.

`make plan DESIGN=cdac12` on the tree of commit 3aa3760 (ngspice 45, seed 1), held to two cores (`taskset -c 2,3`), took 1 min 10 s and wrote designs/cdac12.yaml with these figures. A test in tests/test_size.py runs the same command in every `make test`, beside the other tests, and requires the same file.

| quantity | value |
| --- | --- |
| upper unit | `cap_cmim` of 27.85 µm by 27.85 µm, 1167.9 fF at tt, sigma 0.0359 %, pitch 29.29 µm; the model set it, against 1.65 µm for the kT/C bound and 2.00 µm for the router |
| lower unit | `cap_cmim` of 4.88 µm by 4.88 µm, 36.50 fF at tt, sigma 0.205 %, pitch 6.32 µm |
| bridge | `cap_cmim` of 39.265 µm by 39.265 µm, 2318.9 fF at tt |
| span of the lower sub-array, from 63 LSB | −0.0002 LSB at tt, −0.0232 LSB at ss, +0.0278 LSB at ff, with C_p of 20 fF |
| A_C from 200 ngspice samples of one upper unit | 1.016 %·µm, 95 % interval 0.925 to 1.126 %·µm |
| upper units of a side | 74.74 pF at tt, 82.19 pF at ss, 67.30 pF at ff |
| sampled noise, differential | 10.4 µV at tt, 9.5 µV at ss, 12.0 µV at ff, against 0.2 mV |
| mean + 3 sigma of max \|DNL\| and \|INL\| | 0.500 LSB and 0.355 LSB, with the 0.1 LSB allowance |
| MSB settling time constant | 2.220 ns at ss, 20.0 ns to 0.25 LSB against 40 ns |
| area of the arrays | 182883 µm² for both sides with their rings and bridges, switches and routing not counted |
| MIM area | 162971 µm² against MIM.gR of 174800 µm²; the largest device is the bridge, 1542 µm² |
| switching energy | 151.762 pJ a conversion at tt, conventional switching with the level shift, the mean over the middle of every code |
| MSB switches | up PMOS 157.795 µm, down NMOS 12.795 µm, input NMOS 79.300 µm and PMOS 143.140 µm |
| top-plate switches | upper 142.040 µm (boosted), lower 18.560 µm (gate at VDD) |

The sampled noise is kT over the top plate with the bridge while the lower top plate is held, plus the lower plate's kT over its own capacitance, reduced by C_B / (C_B + C_top) on the way through the bridge. The energy is the charge drawn from VREFP by the two floating top plates of the network, from the sampled input through the 13 steps of each code. The MIM area is close to the kit's total, so a second dummy ring round the upper sub-array would not fit under MIM.gR.

## Testbenches

The decks come from `python -m cacmatch.benches` for any plan and drive the extracted block from ideal sources. The descriptions give the 10-bit figures. Every deck but the SFDR deck sets ngspice's `trtol` to 10 (7 is the default), which lets the time step grow further where the waveforms are smooth; see Cheaper decks for what each setting was held to.

### Linearity

benches/cdac10/linearity.sp samples `VREFN` on every bottom plate through the input switches while the top plates are held at `VCM`. `TOPSAMPLE` falls first and `SAMPLE` next, and the down switches then hold every bottom plate at `VREFN`. Each bit, then the termination, is switched up and back down in turn on both sides in the same states, each side read on its own top plate, with the down switch opening 2 ns before the up switch closes and the other way round. Every state lasts 80 ns and is sampled at 75 % and 95 % of its length, and the largest time step is 8 ns. The deck before stepped side N after the whole of side P, with a largest step of 1 ns; it is kept in benches/cdac10/present/ and measures the crosstalk between the sides, the step of each top plate while the other side's bit steps (see Cheaper decks). The straight line through the two samples is taken to the middle of the edges on either side, which removes the leakage of the off top-plate switch. A bit's step on its own side is the mean of its up and down steps, and its differential weight is the mean of the two sides' shares of their whole step, times 1024. `python3 -m cacmatch.post linearity` then finds max |DNL| and max |INL| with the model of cacmatch/model.py and an endpoint fit. The study that set the state length is in doc/history.md.

### Noise

benches/cdac10/noise.sp holds the extracted block in the sampling phase, with both inputs at mid-range, and takes `.noise` on the charge that each top plate holds. That charge over the plate's whole capacitance is `v(TOPx) - sum(C_k / C_total * v(Bx<k>))`, formed by a noiseless B source for each side. The shares `C_k / C_total` are measured first by a transient in the same deck (largest step 4 ns, 1 ns before), which steps each bit up and back down on both sides at once with the top plates floating and passes each share to the B source through a DC source. The noise is integrated from 1 kHz to 10 THz on each side and on the difference of the two, and again to 20 THz. `python3 -m cacmatch.post noise` prints `vn_diff_mv` and fails when doubling the upper frequency moves the result by 1 % or more, or when the two sides do not add in power within 10 %. The planted fault `ktc_cut` needs the high limit, because its top plate of about 22 fF makes a network with poles up to several hundred GHz.

With a booster, `.noise` would linearise at a DC operating point where the boosted gates have no path of their own. The deck therefore holds GP, GN, GTP and GTN at 1.5 VDD, the track value of an ideal booster at mid-range and on VCM, through a source and a resistor of 1 TΩ on each, which leaves the transient that measures the shares alone, and sets the resistor to 1 mΩ with `alter` before the noise analysis. The comparison with a transient-noise run that design review R16 asks for is not made: ngspice 45 draws transient noise only from `trnoise` sources, not from the kit's devices.

### Settling

benches/cdac10/settling.sp samples mid-range on both sides. After the top-plate switches open, side P holds bit 8 up and every other bit down, and side N the complement, so the top plates sit near a quarter and three quarters of VREF. At t0 the P-side MSB switches up and the N-side MSB down, with 100 ps edges and the down switch opening 1 ns before the up switch closes. Each top plate then crosses to the other quarter, so neither comes near a supply and the top-plate switch stays off. The deck writes both top plates, both MSB gates and the references with `wrdata`, with a largest time step of 200 ps (50 ps before). `python3 -m cacmatch.post settling` takes t0 where the later gate crosses half its swing, the LSB of each side as VREF/1024, and the final value as the last sample 200 ns after t0. It prints `msb_settle_ns`, the later of the times after which each top plate stays within 0.25 LSB of its final value, and refuses a record that ends sooner after the settling instant than the settling time itself.

### Energy

benches/cdac10/energy.sp runs complete conventional conversions of 6 input codes spread evenly over the range on the extracted block (32, 224, 416, 608, 800 and 992), every third of the 16 codes of the deck before, whose lowest and highest draw the most and the least energy, each from its sampling phase to its last bit, and integrates the charge drawn from `VREFP`. The largest time step is 5 ns (1 ns before). `python3 -m cacmatch.post energy` prints the mean over the codes, which is the `switching_energy` row, and the share that the same conversions draw into the units alone, from the capacitances summed from the netlist. The rest charges the wiring of the bottom plates and the switches. The row is a stretch row with no limit, so it is measured and not judged. `cacmatch verify` runs it on every plan.

The second method is the closed form of conventional switching (cacmatch/energy.py) on the capacitance matrix of the extracted netlist, with the units and every plain capacitor, for the same codes: the plates sample their input, the top plates float, and each step's charge drawn from VREFP follows from the charge held on the top plates. tests/test_energy.py requires it to agree with the bench on cdac8 at tt within 5 % for every code, and shows that half the energy, the complement of every code or a missing sampling phase falls outside that band. It also checks the units alone against `model.conventional_energy` over every code, and the post-processing on a case just past its one limit (no conversion may draw less than its units alone), the mean, least and most in both orders, and a missing, truncated or garbled log or deck. In `.ci/run` on a clean clone of commit 4db0a96 held to two cores the bench on cdac8 at tt read 8.509 pJ against 8.434 pJ from the summed capacitances, at most 1.32 % apart for one code. The units alone draw 3.080 pJ of it, so the wiring of the bottom plates, which runs under the plates of other bits, takes most of the energy. The same run measured `switching_energy` at 38.34 pJ at tt for cdac10 (30.10 to 47.92 pJ over the six corners) and 8.509 pJ for cdac8 (6.657 to 10.672 pJ).

### SFDR

benches/cdac10/sfdr.sp drives the inputs with a sine of 31 cycles in 64 samples at 1 MS/s (484.375 kHz) at −1 dBFS, in antiphase on the two sides, and samples it through the extracted block once a microsecond with the block's own phases. Each conversion ends with every bottom plate on VREFN for 30 ns, its down switch turning on over 20 ns, and TOPSAMPLE rises (TOPSAMPLE_B falls) 2 ns before that, so the top plates are held at VCM while the bottom plates move. SAMPLE_B falls 1 ns into each period, so the bottom plates pre-track through the input PMOS, and SAMPLE, which starts the input booster, 10 ns after SAMPLE_B. Without the reset a plate left at VREFP pre-tracked down to a low input fast enough to drag a floating neighbour 0.31 V under VSS through the wiring between them, and a fast reset pushed a plate held at VREFN 0.28 V under VSS, which put the input PMOS of bit 6 past the kit's drain-bulk rating at ff (attempts 11 to 13 of doc/cdac10_sfdr_attempts.md). TOPSAMPLE falls at 580 ns and SAMPLE at 585 ns, and the plates then step through a whole conversion of the SAR, 40 ns a state, on the code that an ideal converter gives the input at 585 ns. The first state has side P's MSB at VREFP and the rest at VREFN, and side N the complement, and the held differential top-plate voltage is read at its end, which keeps both top plates inside the supply. The last state lasts until the reset, so the top plates are near VCM when TOPSAMPLE rises, as after every conversion. A deck that held the first state to the end of the period reset the top plates from up to VREF/2 away from VCM, and the step kicked the MSB plate, held only by its up switch, 0.37 V above VREFP at ff_wcs. The first period is discarded, so the run lasts 65 µs. `python3 -m cacmatch.post sfdr` takes the FFT of the 64 held values with no window and prints `sfdr_db`, the fundamental in dBFS, the second and third harmonic in dBc and the bin of the largest spur. It also prints the energy that VDD gives a sample over the record, which is that of the boosters and the leakage of the PMOS bulks. It refuses cycles and samples that are not coprime and a missing, duplicated or garbled sample. The maximum time step is 20 ns, and the deck's relative tolerance is 3e-4 where every other deck has 1e-4 (see Cheaper decks). With the first conversion state alone a corner took about 920 transient iterations a period, so the 65 periods stayed below the 65600 iterations of four linearity samples and the longer record was kept. With a whole conversion a period a corner takes 304 to 328 s of ngspice analysis time on the extracted cdac10 (`.ci/run` on a clean clone of b24326a), and design review R14 is missed. In a run of six periods at tt on the extracted cdac10 the held values moved by at most 1.1e-5 V against a 2 ns step.

With `--stress` the same command holds six voltages of every device of the sampling network, the input gates, the top-plate switches and both boosters, to the kit's ratings. The deck lists each device with its drain, gate, source and bulk in a `* stress device` line, the bulk being the net that the block's schematic gives it, and prints, after the run, the largest |Vgs|, |Vgd|, |Vds|, |Vgb|, |Vdb| and |Vsb| of each over the whole transient, computed in the .control section. cacmatch/stress.py reads the ratings from the safe-operating-area parameters VGS_MAX, VGD_MAX, VDS_MAX, VGB_MAX, VDB_MAX and VSB_MAX of the kit's PSP parameter file (sg13g2_moslv_parm.lib), 1.6 V each for `sg13_lv_nmos` and `sg13_lv_pmos`, and fails when any value exceeds its own rating or a device has no bulk. It prints `stress_max_v`, `stress_margin_v` and the largest of each voltage with the device that reaches it (`stress_vgb_v = 1.234567e+00 in xminnp9`), which the datasheet gives at every corner. The deck also lists every well junction that the devices form in `* stress junction` lines, derived from the bulks: each isolated p-well meets its nBuLay on VDD and each NWell the substrate. The command holds the largest reverse voltage of each junction to 11.64 V, the smaller breakdown voltage bv of the kit's diode models darea and dparea in diodes.lib, which is no rating with margin because the kit rates no well junction, and the largest forward voltage to 0.3 V, and it prints the largest of each with its junction (`junction_reverse_v`, `junction_forward_v`), the forward one negative where no junction conducts. As a second method, the deck of a block with boosters finds the instant of the largest |Vgb| of the MSB's input NMOS of side P from the time vector and reads its gate and bulk there with `meas ... find`, and the command requires that difference within 1 mV of the check's |Vgb| and prints both (`probe_vgb_v`, `probe_check_vgb_v`). The read is taken `when` the time less the instant crosses zero, because `at=$&instant` would pass the instant with only the six digits that ngspice writes, 10 ps in the 65 µs run. tests/cases/stress_probe.sp shows the probe on a kit NMOS, where six digits would miss the gate by 0.12 V. ngspice reads an inner node with brackets, such as `xdut.bp[9]`, only when quoted, which tests/cases/stress_brackets.sp shows. A bootstrapped NMOS with its bulk on VSS exceeds the gate-bulk rating while its channel conducts (2.378 V at ff_wcs in attempt 4 of doc/cdac10_sfdr_attempts.md), so every NMOS on a boosted gate or drain sits in an isolated p-well (see Booster).

benches/cdac10/track.sp measures the track phase. The block tracks from the operating point, holds from 50 ns with every plate floating so that the boosters charge, and tracks again from 250 ns with the SFDR testbench's order of phases. At 350 ns the input of side P steps from VREFN to VREFP in 0.5 ns and that of side N the other way, and the record runs on for 1200 ns, or 300 ns with boosted input switches, with a maximum step of 500 ps (100 ps and 1200 ns for every block before). The transmission gates of cdac8 take about 250 ns at ss and the boosted switches of cdac10 about 9 ns. The .control section forms, for each side, the error of the charge that the side would hold, referred to its input: the top plate's distance from VCM less each bottom plate's distance from the input, weighted by the plate's units over 1024. `python3 -m cacmatch.post track` takes the start at the middle of the input's edge and the LSB as 2 VREF / 1024 across both sides, and prints `track_settle_ns`, the time after which the differential error stays within 0.25 LSB of its final value. It refuses a step smaller than 0.9 of VREF, a falling step, a record that ends too soon after the settling instant, and a missing, truncated or garbled record. No row limits the figure, and `signoff run` leaves out a testbench that no row uses, so `make track` runs it with `signoff sim --samples 0` at every corner of the configuration into build/track/DESIGN and fails unless every corner printed its figure. `.ci/run` runs it after each block's sign-off, `make datasheet` reads it, and `cacmatch verify` runs it in the same way before it writes the datasheet.

The bench's own floor was measured on an ideal stand-in of the block with linear switches (tests/test_benches.py): 135.6 dB for cdac10 and 126.2 dB for a 5-bit single-ended plan in a run of that test on commit 3cde308, against the 90 dB that the test requires. The sampling phases are written out point by point. With periodic pulse sources that start in the track phase, ngspice missed the breakpoints of some periods, and single held values of the ideal block moved by up to 0.7 mV, which left a floor of 77.6 dB. ngspice 45 stalls between 8 and 9 µs on the 12-bit stand-in, so that plan is not run. The post-processing is compared with synthetic records whose third harmonic lies at −66.05 and −65.95 dBc (tests/test_post_sfdr.py). cacmatch/tracking.py gives the hand estimate of the third harmonic from the on-resistance of each transmission gate against its input voltage, measured by a DC sweep in ngspice (tests/cases/tg_sweep.sp), with each plate's time constant over its units and wiring. At ss it gives −33.8 dBc against −36.4 dBc from the bench, and tests/test_tracking.py requires 6 dB. At tt it gives −53.5 dBc against −59.9 dBc, 6.4 dB apart, which no test holds. The wiring of designs/cdac10_loads.yaml counts the coupling between bottom plates in full, but during tracking the coupled plates move with the same input. With the wiring left out the estimate is −40.6 dBc at ss and −61.2 dBc at tt, so the bench lies between the two bounds at both corners.

### Cheaper decks

The decks above replaced slower ones that measured the same figures, to bring CI within its budget (design review R14 and R21). `python -m cacmatch.benches` writes each replaced deck into benches/NAME/present/, with a second line that names the deck that replaced it and the settings it had, and `make methods DESIGN=cdac10` (`python -m cacmatch.methods`) runs both decks of each pair on the extracted block with `signoff sim study/NAME_methods.toml`, a configuration that includes the block's own and adds the replaced decks as benches NAME_present. It holds each figure of the cheaper deck to the replaced one's within a band, writes doc/NAME_methods.md with the largest difference of each figure and the analysis time of each run, and fails when a band is missed or a run is missing or garbled. tests/test_methods.py checks every band just inside and just outside, the largest difference in both orders, and missing, duplicated, garbled or absent figures.

| bench | change | band | largest difference, cdac10 | largest difference, cdac8 |
| --- | --- | --- | --- | --- |
| linearity | both sides step in the same states; largest step 8 ns instead of 1 ns | every weight and every single-ended share 0.002 LSB; crosstalk between the sides 0.001 LSB | 0.00057 LSB (w0 at ff_wcs), 0.00075 LSB (share of N bit 9 at tt); crosstalk 0.00025 LSB | 0.00054 LSB (w4 at ss_bcs); crosstalk 0.00006 LSB |
| energy | 6 codes instead of 16; largest step 5 ns instead of 1 ns | mean, least and most 1 % | −0.24 % (mean at ff_wcs) | −0.46 % (mean at ss) |
| settling | largest step 200 ps instead of 50 ps | 0.25 ns | −0.14 ns (side P at tt) | −0.007 ns |
| track | largest step 500 ps instead of 100 ps; 300 ns of record instead of 1200 ns with boosted switches | 0.25 ns | −0.11 ns (ff_low) | −0.056 ns |
| noise | largest step of the share transient 4 ns instead of 1 ns | 1 % | below 0.001 % | below 0.001 % |
| sfdr | relative tolerance 3e-4 instead of 1e-4 | SFDR 1 dB, largest device voltage 5 mV, VDD energy 1 % | +0.21 dB (ff_wcs), −3.0 mV (ss_bcs), +0.61 % (ss_bcs) | not run: cdac8 has no SFDR row |

Every cheaper deck but the SFDR deck also sets `trtol=10`, where the replaced ones kept ngspice's default of 7, and the differences above include it. The SFDR deck had it too until the network of isolated p-wells (design review R15), where it moved the largest device voltage by −6.0 mV at ss_bcs, past its band, in the study of 6f75950. The SFDR row of the table is from the study of c8eaeaf, in which the SFDR deck took 267 to 277 s of ngspice analysis time a corner against 387 to 389 s for the replaced one, with six runs sharing the machine. The pairs of linearity, energy, settling, track and noise ran at all six corners and the SFDR pair at tt, ss_bcs and ff_wcs, where the device voltages are largest, on the extracted blocks of commit d3e6654. The crosstalk is read from the replaced deck, which steps side N after the whole of side P: it is the step of each top plate while the other side's bit steps, in LSB of the side that it reaches. In those runs, with six to eight runs sharing the machine, a cdac10 linearity run took 5.4 to 7.4 s of ngspice analysis time against 18 to 20 s, an energy run 21 to 23 s against 78 to 89 s, a settling run 8 to 9 s against 24 to 27 s, a track run 6 to 7 s against 54 to 61 s, a noise run 8 to 11 s against 11 to 12 s and an SFDR run 206 to 217 s against 298 to 316 s.

Other candidates were run on the extracted cdac10, by a scratch script that is not in the repository, each against the replaced deck at the same corner. The netlist was that of the sign-off of a tree with the decks of af30acc, the same extracted netlist as in the sign-offs of 20ed1be and later. Several runs shared the machine, so the times compare roughly. These were not taken:

| SFDR deck | SFDR against the 64-sample record | largest device voltage against it | analysis time a corner |
| --- | --- | --- | --- |
| 15 cycles in 32 samples | +0.24 dB at tt, +0.30 dB at ss_bcs, +0.19 dB at ff_wcs | −6.6 mV at tt, −0.6 mV at ss_bcs, −13.0 mV at ff_wcs | 154 to 213 s, against 353 s for 64 samples at tt |
| 32 samples, the conversion states after the first merged into the last | +0.26 dB at tt, +0.30 dB at ss_bcs | +184 mV at tt (the Vgd of the input NMOS of bit 9 at 1.6005 V, past the kit's rating), +157 mV at ss_bcs | 83 to 85 s |
| 32 samples, each state after the first 10 ns long | +0.24 dB at tt, +0.30 dB at ss_bcs | −6.7 mV at tt, +44.6 mV at ss_bcs | 171 to 192 s |
| 64 samples, relative tolerance 1e-3 | −0.13 dB at tt, −0.01 dB at ss_bcs, −0.03 dB at ff_wcs | −0.5 mV at tt, −5.8 mV at ss_bcs, −0.4 mV at ff_wcs | 177 to 186 s |

The 32-sample record misses the voltage band because the largest voltage comes at the start of a track phase and depends on the input and the codes of the record. At ff_wcs the lowest bottom plate of bit 9 reached −0.392 V in the 32-sample record and −0.418 V in the 64-sample one, each about 1.55 ns after a period starts, while SAMPLE_B falls and TOPSAMPLE rises and the plates, whose conversion switches have just opened, float. Merging the later states makes a transition that the SAR never makes, and shorter later states move the voltages too and save no time. With a relative tolerance of 3e-4, a largest step of 50 ns instead of 20 ns took the same time, and `trtol=10` took 208 s against 234 s at tt, the two runs each on a core of its own, so it was taken. Among the linearity decks with both sides together, states of 40 ns moved the weights by up to 0.0082 LSB, and a relative tolerance of 1e-3 moved them by 0.0026 LSB. The six energy codes, every third of the 16 with both ends, were chosen from the per-code energies of the 16-code runs of cdac10 at six corners, where they gave means within 0.25 % of the 16; the same rule gave −0.41 to −0.50 % for cdac8 and −0.88 to −0.92 % for cdac6se from their own 16-code runs, which were not used to choose it.

## Sensitivity

`cacmatch sens PLAN` uses the numpy SAR model of cacmatch/model.py alone, and no ngspice runs in it. It prints a table and writes build/sens/NAME_sens.csv, with one line for each point of every sweep, and three plots. NAME_sens_bits.png shows the error each bit may carry and each bit's share of the mismatch. NAME_sens_worst.png shows DNL and INL against code for the worst mismatch sample, and NAME_sens_spectrum.png the spectrum of that sample. The limits come from the `dnl_nominal`, `inl_nominal`, `dnl_3sigma`, `inl_3sigma` and `sfdr` rows of signoff/NAME.limits.toml, or of signoff/cdac10.limits.toml when the plan has no file of its own (`--spec FILE` names another).

- **One weight at a time.** The error of each bit is swept in LSB, and max |DNL|, max |INL| and SFDR are recorded against it. The error that each bit may carry for the nominal DNL and INL limits is found by bisection for both signs, and the lesser sign is reported. The termination unit changes only the gain, so it is not swept.
- **Mismatch.** Every unit of the array (both sides of a differential plan) is drawn with the plan's A_C (`--ac` states another), over `--samples` samples (2000 by default, in sets of 40) from `--seed`. Mean plus three sigma is the 95th percentile over the sets, as in `cacmatch size`. Each bit's share of the variance of max |DNL| comes from the same normals with only that bit drawn.
- **Gradients.** A linear gradient in x and in y and a bowl are laid over the unit positions of the 2D and 1D patterns at the plan's pitch, with side N mirrored in x as placed. For each, the slope that keeps both nominal limits is found, for the plan's pattern and the other one. A figure past the slope at which the farthest unit reaches zero capacitance is marked, because it then holds only for the model's sums of each bit.
- **SFDR.** SFDR comes from a coherent FFT, with no window, of a -1 dBFS sine of `--cycles` cycles (401) in `--points` samples (4096). The command refuses a cycle count that shares a factor with the record length.

The run of `cacmatch sens designs/cdac10.yaml` on commit a54ea20, with default options, took 9.5 s and printed these figures (abridged).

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

### Split plans

For a split plan the same study runs on the 13 capacitors of the network, with the capacitances of the plan at tt. An error of e LSB scales a capacitor by 1 + e over its weight in LSB. The mismatch is drawn as `cacmatch size` draws it, every unit and the bridge of both sides. The gradients are laid over each sub-array's own pattern about its own centre at its own pitch, with R at the termination position of the upper pattern and the dummy at that of the lower one. The offset between the sub-arrays and the position of the bridge are left out. Three sweeps are added.

- **Bridge.** The bridge's error from −5 % to +5 %, against max |DNL| and |INL|, and the error allowed for the nominal limits.
- **Parasitic.** C_p from 0 to 100 fF with the bridge held at the plan's, and the deviation from the plan's C_p that the nominal limits allow.
- **Decisions.** For each of the first seven decisions (bits 11 to 6 and R), the largest error of its DAC level, in LSB and of each sign, that still gives every input from 0 to 4096 LSB its code, the input rounded down. The inputs are every whole LSB and the largest number below each, because a level compares with greater-or-equal. The sweep runs with R and the level shift, and again with the same units decided as a binary array of 12 decisions, with R's plate at VREFN and no shift.

NAME_sens_bridge.png plots the first two sweeps and NAME_sens_decisions.png the third. `cacmatch sens designs/cdac12.yaml` on commit 3b0faa8 took 31 s on one core (`taskset -c 2`) and printed these figures (abridged).

| figure | value |
| --- | --- |
| error allowed on one capacitor | 0.25 LSB with DNL binding, except bit 0 (0.170 LSB, INL binding); the MSB's own sigma is 0.092 LSB, 2.7 times less |
| max \|DNL\|, mean + 3 sigma | 0.406 LSB (mean 0.136, sigma 0.068), against `dnl_3sigma` of 0.5 LSB |
| max \|INL\|, mean + 3 sigma | 0.259 LSB (mean 0.114, sigma 0.039), against `inl_3sigma` of 1 LSB |
| SFDR over 2000 samples | median 91.59 dB, 5th percentile 88.67 dB |
| linear gradient in x | cancelled by both patterns up to 68283 ppm/µm, where a capacitor vanishes |
| linear gradient in y | 2D: 133 ppm/µm; 1D: 19.0 ppm/µm |
| bowl | 2D: −0.0712 ppm/µm²; 1D: −0.0356 ppm/µm² |
| bridge error allowed | −0.79 %, DNL binding, against its own sigma of 0.018 % |
| C_p allowed | 18.3 fF below the plan's 20 fF; one fF more moves the span of the lower sub-array by −0.0136 LSB, and a bridge 1 % larger by +0.315 LSB |
| decision errors that still give every code | ±32 LSB at bits 11 to 6 with R, none at R, and none at any decision without R |

The bowl that the 2D pattern allows is 0.0712 ppm/µm² here against 19.3 ppm/µm² on cdac10, so a bowl-shaped gradient is the one to watch when the split array is laid out. Where the factor of 270 comes from was not studied.

tests/test_sens.py and tests/test_model.py check the study against second methods. A synthetic sine with a third harmonic of known size gives the SFDR worked by hand within 0.1 dB. On the 1D pattern a linear gradient in y gives the INL that a hand calculation from bit 0's centroid offset predicts, the other bits being point-symmetric there too, and the tolerances of the two patterns stand in the ratio of bit 0's offsets, 15.5 pitches against 0.5. The tests also hold a case just past each limit, picks of the worst bit, code and sample in both orders, and a missing plan, a garbled plan and a cycle count that is not coprime, each of which must fail. For the split plan they require a decision error of 32 LSB at bit 11 to be corrected in both directions and one a hundredth of an LSB larger not, no correction without R and none at R, the lesser sign picked in both orders (with no level shift bit 11 takes −0 and +64 LSB, and with all six lower bits held −63 and +1 LSB), the bridge and C_p just past their allowed values, the slope of the lower span against the hand figure, and a missing, garbled or truncated split plan and one without a tt corner, each of which must fail.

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

ngspice 45 takes a voltage-controlled switch as open in `.ac` and `.noise`, whatever its control voltage. tests/cases/switch_ac.sp holds 1 kΩ into 1 pF through a closed switch, which should give a gain of 0.99998 at 1 MHz and 64.36 µV of noise, and ngspice gives 1.59e-7 and 20.4 µV. The noise deck therefore replaces each switch by a resistor of its state in the sampling phase. `tests/test_agreement.py::test_ngspice_closes_a_switch_in_ac` and `tests/test_agreement.py::test_sampled_noise_with_the_switches_as_drawn` stay in as listed misses. The blocks of the project have transistor switches, so their noise bench is not touched by this fault.

### Split case

tests/cases/cdac12_split_ideal.spice is one side of the split array of designs/cdac12.yaml with ideal capacitors at the plan's tt values: 64 upper units on `top`, 63 lower units on `tl`, the bridge between them and a 20 fF parasitic from `tl` to ground, each a capacitor of its own. Each switch is a resistor in series with a voltage-controlled switch, every resistor 2 ps over the capacitance it drives, and `top` and `tl` each have a switch to VCM. `python -m cacmatch.split_agreement --write` generates the case from the plan, and a test requires the committed file to equal its output. The decks use the gear method, because with the trapezoidal rule the time step of these decks fell to attoseconds. `make test` runs tests/test_split_agreement.py and prints this table at its end (`python -m cacmatch.split_agreement` prints it too).

| figure | prediction | simulation | band |
| --- | --- | --- | --- |
| the 13 weights, no mismatch | `model.split_weights` at the case's values, bridge attenuation included | each bottom plate stepped with both top plates floating, read on `top` | 1e-4 relative |
| DNL and INL for a fixed set of unit errors (seed 12, sigma 0.05 %) and C_p of 20 fF | the model's conversion of the weights `split_weights` gives with the same errors | the model's conversion of the weights that ngspice steps give | 0.01 LSB at every code |
| the 127 levels of the first seven decisions | `model.thresholds` of the predicted weights, bit 5 held up through bits 11 to 6 | `top` in each of those states | 0.01 LSB at every level |
| change of the lower sub-array's span with C_p, in LSB of R's weight over 64 | the hand figure −63 / (63 C_L + C_p + C_B) at 20 fF | the spans that ngspice steps give at 19 and 21 fF | 10 % |

DNL and INL are compared through the model's conversion on both sides, so ngspice checks the weights there and the levels row checks how the model composes them with the level shift. In the run of `python -m cacmatch.split_agreement` on commit 3b0faa8 every row agreed: the worst weight (bit 0) 2.0e-10 apart relative, DNL and INL (0.2685 and 0.1952 LSB at their worst codes) within 2.2e-9 LSB at every code, the 127 levels within 1.2e-6 LSB, and the slope −0.01358 LSB/fF against a hand figure of −0.01358 LSB/fF. The plan quotes about 0.015 LSB per fF for an upper unit of about 1.1 pF, and the same formula gives 0.0136 LSB per fF at the 1168 fF of the committed plan, which is the figure held. The five ngspice runs take about 2 s together.

The settling comparison bears on `cacmatch size`. The size command times the MSB as its up switch into the MSB's own capacitance. On this case that gives 2.40 ns to 0.25 LSB, against 1.48 ns for the whole network, because the floating top plate puts the rest of the array in series with the MSB. On the ideal array the rule is conservative by a factor of 1.6. On the extracted cdac10 at ss the kick onto every other bottom plate slows the step, and the rule gives less than the settling bench (doc/history.md gives the figures). So it is an estimate there, not a bound.

## Checks and tests

`make test` runs the tests in tests/ in a temporary folder under build/pytest, and builds the blocks and their extracted netlists first when they are missing. Besides the unit tests, the tests hold the generated files (the plans, the decks and the agreement case) to their generators, and the testbenches to second methods on the extracted blocks.

| test | second method |
| --- | --- |
| tests/test_linearity_bench.py | the deck at tt against the weights summed from the extracted capacitances, a sample at tt within 16400 transient iterations, and the weights at ss within 0.001 LSB of those with 240 ns states |
| tests/test_noise_settling.py | the noise bench at every corner within 10 % of sqrt(2kT/C_top) with C_top summed from the netlist, and the settling bench at ss within 30 % of ln(2048) time constants of the MSB's slower switch at ss with its units and wiring |
| tests/test_cdac8.py | the same second methods on cdac8 (see Block cdac8) |
| tests/test_weights.py | `cacmatch weights` on the extracted block against the summed capacitances, and on the kit's KLayout LVS netlists against the project's schematic |
| tests/test_sizes.py | the sweep of every size (see Sizes and blocks) |
| tests/test_sens.py, tests/test_model.py | the sensitivity study (see Sensitivity) |
| tests/test_agreement.py | the agreement case |
| tests/test_split_agreement.py | the split case (see Agreement case) |
| tests/test_size.py, tests/test_plan.py, tests/test_theory.py | the split plan: its capacitances, noise, MIM area and the span of the lower sub-array against hand figures, the refusals of the command and of the plan loader, and the symbolic checks |
| tests/test_methods.py | the bands of the cheaper decks (see Cheaper decks), on written records |

A limit on the linearity sample is a count of iterations, so the wall time of the sample is not tested, and `make test` prints it at its end.

Test cases that fail and are kept as known misses are listed in tests/misses.txt, one pytest node id a line. The comparisons of the block's weights with the summed capacitances (in tests/test_linearity_bench.py and tests/test_weights.py) are among them, because the drain junction of the top-plate switch is a capacitance on the top plate that depends on its voltage and that the sums leave out. The two cases of the ngspice switch fault (see Agreement case) and `tests/test_size.py::test_differential_needs_the_smaller_unit` are the others.

## Machine tools

These tools come with the machine and are not installed by the project. `PDK_ROOT` must point at the folder that holds ihp-sg13g2.

| tool | used for |
| --- | --- |
| KLayout (`klayout`) | runs the kit's SG13_dev cmim, nmos and pmos PCells for the unit and the switches |
| Magic and Netgen | extraction and LVS inside signoff |
| ngspice | simulation of the extracted netlist |
| `signoff` | the sign-off command |

## CI

CI runs .ci/run, which creates the virtual environment, builds every layout from a clean build/, runs `make test` and then, for cdac10 and for cdac8, the whole sign-off, the track testbench (`make track`) and the datasheet of that run, written into build/datasheet/ so that the committed one is left as it is. It then sizes a 6-bit single-ended plan (cdac6se, written to build/verify_plan), places it and runs `cacmatch verify` on it. It fails when the tests, either sign-off, a track testbench, a datasheet or that characterisation fail, and closes with the wall time of one Monte Carlo sample of each linearity testbench, signoff/pending, tests/misses.txt and the time of each stage.

`.ci/run` on a clean clone of commit 4db0a96, held to two cores with `taskset -c 0,1` and run with an empty HOME, passed in 30 min 31 s: 21 s for the virtual environment, 12 s to build, 470 s of `make test`, 881 s for the sign-off of cdac10, 370 s for that of cdac8 and 77 s to size, place and verify cdac6se. The sign-off of cdac10 stays inside its target of 15 minutes on two cores. That of cdac8 took longer than its target of 5 minutes (design review R14) once the three crossing corners and the energy testbench were added, against 236 s with three corners and no energy testbench in the run of 1c798d5. One Monte Carlo sample of the linearity testbench took 16.2 s of wall time for cdac10 and 7.0 s for cdac8. With two boosters a side on cdac10, `.ci/run` on a clean clone of b24326a held to two cores with `taskset -c 6,7`, while two eight-core runs of `.ci/run` shared the machine, took 56 min 37 s: 503 s of `make test`, 2294 s for the sign-off of cdac10, 117 s for its track testbench, 304 s for the sign-off of cdac8, 37 s for its track testbench and 108 s for cdac6se. It failed at the track testbench of cdac8, which 262b225 mends. The sign-off of cdac10 misses its target of 15 minutes (design review R14). On a clean clone of 24467ad with an empty HOME, `.ci/run` held to two cores (`taskset -c 0,1`) passed in 58 min 14 s, while a six-core run of the same commit shared the machine for its first 27 minutes. Its stages took 24 s for the virtual environment (target 1 minute), 15 s to build (1 minute), 588 s of `make test` (8 minutes), 2157 s for the sign-off of cdac10 and 178 s for its track testbench (15 minutes together), 356 s for the sign-off of cdac8 and 54 s for its track testbench (5 minutes together), 1 s for each datasheet and 120 s to size, place and verify cdac6se (2 minutes), which now includes its track testbench. `make test` and both blocks miss their targets. The six-core run (`taskset -c 2-7`) passed in 27 min 15 s. With the cheaper decks (see Cheaper decks), `.ci/run` on a clean clone of 20ed1be held to two cores passed in 34 min 24 s, with 439 s of `make test`, 1221 s for the sign-off of cdac10 and 49 s for its track testbench, 180 s and 17 s for cdac8 and 117 s for cdac6se. With `trtol=10` in every deck, longer steps in the linearity and energy decks and a shorter track record, `.ci/run` on a clean clone of 8d113b0 with an empty HOME, held to two cores (`taskset -c 0,1`) while the other cores ran only short commands, passed in 29 min 46 s against the target of 32 minutes: 22 s for the virtual environment (target 1 minute), 15 s to build (1 minute), 413 s of `make test` (8 minutes), 1024 s for the sign-off of cdac10 and 27 s for its track testbench (15 minutes together, missed by 151 s), 174 s for the sign-off of cdac8 and 14 s for its track testbench (5 minutes together), 1 s for each datasheet and 95 s to size, place and verify cdac6se (2 minutes). Every binding row held at six corners, the six faults of each block were caught and the SFDR of cdac10 was 67.30 dB at its worst corner, ss_bcs. The SFDR deck takes about two thirds of the ngspice time of the sign-off of cdac10, and the attempts to make it cheaper are in Cheaper decks and design review R21. A Monte Carlo sample of the linearity testbench took 6.6 s of wall time for cdac10 and 1.7 s for cdac8. With the isolated p-wells of the booster and the reset before each track phase in the SFDR deck (design review R15), `.ci/run` on a clean clone of 3fd880a with an empty HOME, held to two cores while the other cores ran only short commands, passed in 36 min 19 s: 24 s for the virtual environment, 16 s to build, 470 s of `make test` (1119 tests), 1338 s for the sign-off of cdac10 and 30 s for its track testbench (15 minutes together, missed by 468 s), 173 s for the sign-off of cdac8 and 14 s for its track testbench, 1 s for each datasheet and 112 s to size, place and verify cdac6se (2 minutes). Every binding row held at six corners, the six faults of each block were caught, and the SFDR of cdac10 was 74.52 dB at its worst corner, ss_bcs. doc/cdac10.md and doc/cdac8.md are the datasheets of that run. With the split plan and its study (95 more tests, among them the sizing of designs/cdac12.yaml again beside the others), `.ci/run` on a clean clone of 0fd8730 with an empty HOME, held to two cores while the other cores ran only short commands, passed in 39 min 24 s: 23 s for the virtual environment, 16 s to build, 482 s of `make test` (1214 tests, 2 s past its target of 8 minutes), 1490 s for the sign-off of cdac10 and 32 s for its track testbench (15 minutes together, missed by 622 s), 184 s and 17 s for cdac8, 1 s for each datasheet and 118 s for cdac6se. The decks of cdac10 were those of the run of 3fd880a, and its six SFDR runs took 285 to 303 s of ngspice analysis time each. The 94 new tests besides the sizing took 21 s together when run apart on two cores, and the sizing of the split plan takes about 70 s of one core beside the other tests. With the refusals of the split plan run in the test process and the sizing niced, `.ci/run` on a clean clone of da577d1 in the same way passed in 40 min 44 s: 30 s for the virtual environment, 22 s to build, 494 s of `make test` (14 s past its target), 1511 s for the sign-off of cdac10 and 39 s for its track testbench, 196 s and 15 s for cdac8, 2 s for each datasheet and 133 s for cdac6se. The stages that the change does not touch took longer too than in the run of 3fd880a (the virtual environment 30 s against 24 s, the build 22 s against 16 s, cdac6se 133 s against 112 s, and the six SFDR runs of cdac10 282 to 312 s each with the same decks), so the machine ran slower in this session, but how much of the miss of `make test` that explains was not measured.
