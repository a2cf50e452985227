# cacmatch

cacmatch sizes, places, routes and verifies binary-weighted capacitor DACs for SAR ADCs on the IHP SG13G2 kit. The units are `cap_cmim` MIM capacitors and the switches are `sg13_lv_nmos` and `sg13_lv_pmos` devices. The proof design is cdac10, a 10-bit differential CDAC at 1.2 V, whose plan is designs/cdac10.yaml.

## Use

| command | result |
| --- | --- |
| `make` | builds the proof design from source into build/ |
| `make plan` | writes designs/cdac10.yaml again with `cacmatch size` from the specification |
| `make test` | runs the tests in tests/ |
| `make centroid` | checks the centroid of every weight and the dummy rings, from the GDS alone |
| `make extract` | extracts the layout into build/cdac10_array_ext.spice |
| `make report` | extracts the layout and writes doc/cdac10_array.md, the study of its capacitances |
| `make signoff` | builds the layout when needed and runs `signoff run signoff/cdac10.toml` |
| `make clean` | removes build/ |

Both `make` and `make test` create the virtual environment in .venv when it is missing and install the package there with its test extra. The interpreter that creates it is set by `PYTHON` (Python 3.11 or later). A second `make` does nothing until a source file or the plan changes.

`cacmatch place PLAN --centroid 1d` places the row-wise ABBA pattern instead of the 2D common centroid, for comparison, and `cacmatch centroid GDS --rings N` checks a layout from its GDS alone. It exits 1 on a fault.

| document | contents |
| --- | --- |
| doc/cdac10_array.md | extracted capacitances of the arrays, bit errors, systematic DNL and INL, and the time of one transient |
| doc/design_review.rst | the findings of the plan's review, with the test or run that covers each |

Test cases that fail and are kept as known misses are listed in tests/misses.txt, one a line.

## Sizing

The plan designs/cdac10.yaml is written by `cacmatch size` (also `make plan`), and a test runs the command again and requires the same file.

    cacmatch size --kit ihp-sg13g2 --bits 10 --vref 1.2 --diff --ktc-max 0.35m --dnl3s 0.5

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
| MSB settling time constant | 2.622 ns at ss, 20.0 ns to 0.25 LSB |
| sampling time constant | 15.0 ns at ss |
| array area | 30673 µm² for both arrays with their dummy rings |
| switching energy | 12.407 pJ a conversion at tt, conventional switching |

Switch sizes come from the on-resistance that ngspice measures on the kit's models at every corner of the specification, the worst corner deciding. The reference switches of the MSB (`sg13_lv_pmos` to `VREFP`, `sg13_lv_nmos` to `VREFN`) must reach a time constant of 2.62 ns with the MSB's capacitance, which is the 40 ns of the `msb_settling` row over ln(2048) time constants and a margin of two (`--margin`). The input transmission gate and the top-plate `sg13_lv_nmos` to `VCM` share the sampling time constant of 15.0 ns, which settles a full-scale input to 0.25 LSB in half of a 250 ns track phase (`--track-ns`). The gate's PMOS is 1.805 times as wide as its NMOS, which gives the two halves equal conductance at mid-range at the corner where the PMOS is weakest. Every bottom-plate switch scales with its bit's weight down to the least active width of 0.15 µm, and the plan lists every width. Near the threshold the on-resistance is far from inverse in width, so each MSB width is found by bisection, with ngspice at every corner at every step.

The switches are sized but not laid out yet, so none of the figures above is checked by a bench on the extracted block.

## Layout

`cacmatch place` currently builds the cell `cdac10_array`, which contains the two 1024-unit capacitor arrays of cdac10 and no switches yet. Each array has 32 by 32 active units inside two dummy rings, and the two are placed as mirror images of each other. The command writes three files.

| file | contents |
| --- | --- |
| build/cdac10_array.gds | the layout |
| build/cdac10_array.spice | the schematic, one `cap_cmim` for each active unit |
| build/cdac10_array.png | a picture of the unit pattern, one colour for each bit and grey for the dummies |

| port | net |
| --- | --- |
| `TOPP`, `TOPN` | top plates of the P and N arrays |
| `BP<k>`, `BN<k>` | bottom plates of bit k (2^k units), k from 0 to 9 |
| `BPT`, `BNT` | bottom plate of the termination unit |
| `VSS` | the dummy units and their Metal5 sheet |

The layout is drawn and routed with gdstk (from PyPI), and the unit cell comes from the kit's own PCell run in KLayout. The project plan names both, so no other package stands in for either. The PNG picture is written by the package's own PNG writer.

## Machine tools

These tools come with the machine and are not installed by the project. `PDK_ROOT` must point at the folder that holds ihp-sg13g2.

| tool | used for |
| --- | --- |
| KLayout (`klayout`) | runs the kit's SG13_dev cmim PCell for the unit cell |
| Magic and Netgen | extraction and LVS inside signoff |
| ngspice | simulation of the extracted netlist |
| `signoff` | the sign-off command |

A design is signed off only when the last line of `signoff run signoff/cdac10.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, and the design is then not signed off. `make extract` runs `signoff extract signoff/cdac10.toml cdac10_array` and copies build/extracted/cdac10_array.spice to build/cdac10_array_ext.spice.

CI runs .ci/run, which creates the virtual environment, builds every layout from a clean build/, runs `make test` and then the whole sign-off. It fails when the tests or signoff fail, and closes with signoff/pending, tests/misses.txt and the time of each stage.
