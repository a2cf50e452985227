# cacmatch

cacmatch sizes, places, routes and verifies binary-weighted capacitor DACs for SAR ADCs on the IHP SG13G2 kit. The units are `cap_cmim` MIM capacitors and the switches are `sg13_lv_nmos` and `sg13_lv_pmos` devices. The proof design is cdac10, a 10-bit differential CDAC at 1.2 V, whose plan is designs/cdac10.yaml.

## Use

| command | result |
| --- | --- |
| `make` | builds the proof design from source into build/ |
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
