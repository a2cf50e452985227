The `sfdr` row asks for at least 66 dB at every corner. The block with transmission gates missed it at every corner but ff and ff_wcs (attempt 1). Bootstrapped input NMOS and a bootstrapped top-plate switch meet it at all six corners in the extracted block (attempt 10), with every gate-source, gate-drain and drain-source voltage within the kit's 1.6 V. It is a stretch row, which signoff reports as a note when it is missed, so it has no row in `signoff/pending`.

**Attempt 1, the drawn block.** Each bottom plate samples through a transmission gate, an `sg13_lv_nmos` on SAMPLE and an `sg13_lv_pmos` on SAMPLE_B (13.32 µm and 24.045 µm for the MSB at L = 0.13 µm, scaled by bit), and the top plates are held at VCM by an `sg13_lv_nmos` of 20.785 µm on TOPSAMPLE. The figures are those of the SFDR testbench on the extracted block, listed above for every corner. The third harmonic is the largest spur at every corner, as a time constant that depends on the input predicts. At ss the transmission gate reads 3.0 kΩ at mid-range against 64 Ω near the rails.

**Attempts 2 to 5, a bootstrapped gate drive.** These ran at schematic level on the schematic of commit 0dc6f63, with one booster a side driving the gates of every input NMOS of its side (net GP or GN) and the PMOS of each gate left on SAMPLE_B. The wiring of `designs/cdac10_loads.yaml` stood in for extraction as a plain capacitor from each bottom plate to VSS. The phases were those of the SFDR testbench, and SAMPLE rose 10 ns after SAMPLE_B fell, so the plates pre-track through the PMOS before the gate boosts. The decks were scratch files and are not committed. The booster draws 0.366 pJ a sample from VDD at tt for both sides. `python -m cacmatch.booster designs/cdac10.yaml --build DIR` draws it as a cell of its own, 23.76 µm by 32.00 µm (760 µm² a side), with its inner nets labelled. On that cell `signoff run --only drc,lvs,pex` on a scratch configuration passed DRC and LVS and extracted 58.4 fF of wiring. The cell is not yet placed in the block, and its wiring has not been simulated.

    .subckt booster SAMPLE SAMPLE_B VIN GATE VDD VSS
    XCB CAPTOP CAPBOT cap_cmim w=19u l=19u
    XMCHARGE CAPTOP GATE VDD CAPTOP sg13_lv_pmos w=2u l=0.13u ng=1
    XMINVP IDLE SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
    XMINVN IDLE SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
    XMBOTTOM CAPBOT IDLE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
    XMINPUT CAPBOT GATE VIN VSS sg13_lv_nmos w=4u l=0.13u ng=1
    XMTOP GATE PGATE CAPTOP CAPTOP sg13_lv_pmos w=6u l=0.13u ng=2
    XMRELEASE PGATE SAMPLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
    XMFOLLOW PGATE GATE CAPBOT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
    XMKICK PGATE SAMPLE CAPBOT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
    XMCASCODE GATE VDD MID VSS sg13_lv_nmos w=2u l=0.13u ng=1
    XMOFF MID SAMPLE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
    XMHOLD VDD GATE MID VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
    .ends booster

The boost capacitor is charged to VDD while the block holds. During tracking it sits between the input and the gate, so the input NMOS sees close to VDD from gate to source over the whole input range. XMCHARGE and XMTOP sit in an NWell on CAPTOP, because CAPTOP rises above VDD. XMINVN is long, so the boost ramps over about 2 ns and the smallest plates follow the gate. XMHOLD keeps MID at VDD while the gate is boosted, so the cascode never sees more than the gate less VDD.

| attempt | change | tt | ss | ff | ss_bcs | ff_wcs | ff_low |
|---|---|---|---|---|---|---|---|
| 2 | booster, drawn input NMOS and top-plate switch | 78.24 | 40.15 | 85.62 | 45.85 | not run | not run |
| 3 | attempt 2 with the top-plate switch 8 times wider (166.56 µm in 42 fingers) | not run | 71.56 | not run | not run | not run | not run |
| 4 | attempt 3 with the input NMOS resized and the boost capacitor 19 µm square | 82.89 | 76.51 | 81.21 | 76.02 | 82.56 | 78.81 |
| 5 | attempt 4 with the drawn top-plate switch | not run | 40.23 | not run | not run | not run | not run |

SFDR in dB, from the schematic-level study. Attempt 2 shows that the booster alone is not enough at ss. The top-plate switch has only VDD/2 of gate drive there, and the top plate moved by 190 mV peak to peak with the input, which set the SFDR near 40 dB with or without the booster (attempt 5). In attempt 4 every input NMOS has the MSB's width per picofarad of plate capacitance, wiring included (2.2 µm/pF). For bits 0 to 9 and T the widths are 0.15, 0.18, 0.355, 0.70, 1.30, 2.515, 3.78, 5.575, 7.645, 13.32 and 0.15 µm, against the drawn 0.15, 0.15, 0.15, 0.21, 0.42, 0.835, 1.665, 3.33, 6.66, 13.32 and 0.15 µm. With the drawn widths, bits 3 and 5 alone limited ss to about 60 dB. A rerun of attempt 4 at ss_bcs with reltol 1e-5 and a 1 ns step limit gave 76.05 dB against 76.02 dB.

In attempt 4 the largest gate-source and drain-source voltage is 1.490 V, on XMHOLD and XMCASCODE at the end of tracking at ff_wcs. The largest gate-drain voltage is 1.475 V, on the MSB's input PMOS 1.2 ns into the period, while the top plate closes and the MSB plate still floats near VREFP. Both are within the kit's 1.6 V. The gate-bulk voltage of every NMOS on the boosted gate reaches 2.378 V at ff_wcs, and the drain-bulk voltage of XMCASCODE the same, above the 1.6 V of the kit's VGB_MAX and VDB_MAX. The project's check holds the gate-source, gate-drain and drain-source voltages only. An NMOS in an isolated p-well with its bulk on the input would remove the gate-bulk stress.

**Attempts 6 to 8, the booster in the extracted block.** These ran on the branch `booster` (commit a791014 holds attempt 8), where `cacmatch size --booster` sizes cdac10 and `cacmatch place` draws the booster cell of `cacmatch/booster.py` once a side, with a bus for the boosted gate GP or GN under each switch row. The plan and the wiring of each bottom plate reached a fixed point in two passes of make block, make loads and make plan. The figures are those of the SFDR testbench on the extracted block, run by `signoff run signoff/cdac10.toml` (attempts 6 and 7, stopped before every corner had finished) and by `signoff sim signoff/cdac10.toml sfdr` (attempt 8). The largest voltage is the largest gate-drain voltage of any device, which `post sfdr --stress` holds to 1.6 V.

| attempt | change | tt | ss | ff | ss_bcs | ff_wcs | ff_low | largest gate-drain voltage |
|---|---|---|---|---|---|---|---|---|
| 6 | input NMOS scaled with the whole load of its plate, top-plate switch 90.235 µm, pre-track 10 ns, TOPSAMPLE 2 ns after SAMPLE_B | 79.71 | 69.08 | 87.31 | 66.71 | not finished | 81.28 | 1.837 V (XMINNN7, ff), 1.673 V at tt |
| 7 | both halves of each input gate scaled with the whole load, top-plate switch 157.56 µm, pre-track 20 ns | 79.66 | 69.72 | not finished | 66.83 | not finished | not finished | 1.674 V (XMINNP9, tt) |
| 8 | attempt 7 with a pre-track of 10 ns and TOPSAMPLE with SAMPLE_B, the phases of the schematic-level study | 79.58 | 69.65 | 81.47 | 66.83 | 82.89 | 79.96 | 1.802 V (XMINNP9, ff), 1.814 V at ff_wcs, 1.666 V at tt |

SFDR in dB. The slow corners stay within 1.50 V, and the boosters draw 0.62 pJ a sample from VDD at tt in attempt 8 (0.87 pJ at ff). A probe of attempt 7 at tt shows why the fast corners fail. When SAMPLE_B falls at the start of a track phase it turns XMOFF off, so the boosted gate has no path to VSS until SAMPLE rises. The overlap capacitance of the input NMOS then pulls it to −0.32 V, while the top plate, still floating, dips to −0.24 V and kicks the MSB plate up to 1.20 V when TOPSAMPLE closes. The next attempt holds the boosted gate at VSS until SAMPLE rises. At ss_bcs the top-plate switch 1.75 times wider moved the SFDR only from 66.71 to 66.83 dB, so the top plate no longer limits there. The block with the booster of attempt 6 covers 308.76 µm by 162.245 µm (50095 µm²) against 41401 µm² without it.

**Attempt 9, a keeper on the boosted gate.** In attempt 8, SAMPLE_B falls 10 ns before SAMPLE rises and turns XMOFF off, so the boosted gate floated over that time. The overlap capacitance of the input NMOS pulled it to about -0.3 V while the top-plate reset kicked the MSB plate above VREFP, and the MSB's input NMOS saw 1.67 V from gate to drain at tt, 1.80 V at ff and 1.81 V at ff_wcs. XMKEEP now holds MID at VSS while SAMPLE is low. It sits below XMCASCODE, so it never sees the boosted voltage, and it has an inverter of its own (XMFASTP and XMFASTN, net FAST) rather than IDLE, whose slow fall sets the boost ramp.

    XMCASCODE GATE VDD MID VSS sg13_lv_nmos w=4u l=0.13u ng=2
    XMFASTP FAST SAMPLE VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
    XMFASTN FAST SAMPLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
    XMKEEP MID FAST VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

FAST falls quickly when SAMPLE rises, so the keeper does not fight the boost. It rises slowly at the start of the hold, because a keeper that turned on at once pulled MID to VSS under a gate that was still boosted and put 1.64 V across XMCASCODE at tt. The gate still dips by a few tens of millivolts while SAMPLE_B falls, and the dip adds to the gate-drain voltage of the MSB, so XMKEEP and XMCASCODE are 4 µm wide instead of 1 µm and 2 µm. The cell is 30.94 µm by 32.00 µm and passes DRC and LVS on its own and in the block.

| corner | tt | ss | ff | ss_bcs | ff_wcs | ff_low |
|---|---|---|---|---|---|---|
| SFDR (dB) | 79.94 | 70.87 | 81.47 | 68.33 | 82.92 | 79.69 |
| largest device voltage (V) | 1.431 | 1.308 | 1.584 | 1.308 | 1.595 | 1.295 |

Attempt 9 on the extracted block. The largest device voltage is the gate-drain voltage of the MSB's input NMOS at tt, ff, ff_wcs and ff_low, and the drain-source voltage of XMFASTP (FAST a little below VSS) at ss and ss_bcs. At ff_wcs it leaves 4.7 mV to the 1.6 V rating. Most of it is the MSB plate, which the top-plate reset lifts above VREFP before the input PMOS takes it. With XMKEEP and XMCASCODE doubled in the extracted netlist the figure at ff_wcs fell to 1.585 V, and the MSB's input PMOS, whose gate is SAMPLE_B, reached 1.574 V there, so a wider keeper gains little.

**Attempt 10, a booster on the top-plate switch, and whole conversions in the testbench.** The 157.56 µm top-plate switch of attempts 7 to 9 leaked at ff and 85 C enough to move the MSB's weight by 0.109 LSB against an ideal switch (tests/test_linearity_bench.py::test_leakage_at_ff_drops_out holds 0.02 LSB), its drain junction moved the MSB's weight by 0.08 LSB at tt, and together with the booster it made one linearity sample take 75100 transient iterations against a budget of 16400. A second booster of the same cell now drives the top-plate switch of each side from VCM, TOPSAMPLE and a new port TOPSAMPLE_B, so its gate sits VDD above VCM. Sized with that gate to the same target, the switch is 12.145 µm, and at ss its on-resistance matches that of the 157.56 µm switch on TOPSAMPLE (66 Ω in a DC run of the kit's models). The block grows to 64328 µm².

With that block the testbench of attempt 9 put up to 1.74 V from gate to drain on the MSB's input NMOS at ff_wcs, while a jump from the first conversion state straight to the code's last state kicked the MSB plate, held only by its up switch, 0.33 V above VREFP. A SAR moves the top plate by at most VREF/4 after its first state, so the testbench now steps through every state of the conversion for the ideal code of each sample, 40 ns a state, and the top plates reset from near VCM as after a real conversion.

| corner | tt | ss | ff | ss_bcs | ff_wcs | ff_low |
|---|---|---|---|---|---|---|
| SFDR (dB) | 79.48 | 70.42 | 87.81 | 67.27 | 88.85 | 80.45 |
| largest device voltage (V) | 1.417 | 1.307 | 1.579 | 1.307 | 1.584 | 1.274 |
| from VDD (pJ a sample) | 1.205 | 0.981 | 1.663 | 0.951 | 1.726 | 1.083 |

Attempt 10 on the extracted block, from `signoff sim signoff/cdac10.toml sfdr --samples 0` on the branch `booster` at commit 3774917. The figures of the sign-off are those of the datasheet.

**Attempts 11 to 13, every voltage that the kit rates.** The device check of attempt 10 held the gate-source, gate-drain and drain-source voltages. The kit's model file sg13g2_moslv_parm.lib also rates the gate-bulk, drain-bulk and source-bulk voltage of the low-voltage MOS at 1.6 V (VGB_MAX, VDB_MAX and VSB_MAX), and the check now reads all six. On the block of attempt 10 the boosted gates GP and GN reached 2.251 V and GTP 1.753 V above VSS at ff_wcs (a rerun of the sign-off's SFDR deck on the extracted block of 22c9ebf with those nets printed), and VSS was the bulk of every NMOS on them and of XMCASCODE, whose drain is the boosted gate.

**Attempt 11, isolated p-wells.** Every NMOS whose gate or drain a boosted net reaches now sits in an isolated p-well, an nBuLay under an NWell ring tied to VDD. The input NMOS of each side, XMINPUT and XMFOLLOW have their bulk on CAPBOT, the bottom plate of the boost capacitor, which XMINPUT ties to the input while the block tracks and XMBOTTOM holds at VSS in the hold. The bulk then follows the source of the input NMOS, so their threshold no longer moves with the input. XMCASCODE and XMHOLD have their bulk on MID, which keeps XMCASCODE's drain junction at its drain-source voltage. The top-plate switch and the top booster's XMINPUT and XMFOLLOW have theirs on TCAPBOT. The devices keep their sizes.

    XMINPUT CAPBOT GATE VIN CAPBOT sg13_lv_nmos w=4u l=0.13u ng=1
    XMFOLLOW PGATE GATE CAPBOT CAPBOT sg13_lv_nmos w=0.5u l=0.13u ng=1
    XMCASCODE GATE VDD MID MID sg13_lv_nmos w=4u l=0.13u ng=2
    XMHOLD VDD GATE MID MID sg13_lv_nmos w=0.3u l=0.13u ng=1
    XMINNP9 BP<9> GP VINP CAPBOTP sg13_lv_nmos w=13.32u l=0.13u ng=4
    XMTOPP TOPP GTP VCM TCAPBOTP sg13_lv_nmos w=12.145u l=0.13u ng=4

The input NMOS and the top-plate switch of each side leave the NMOS row for a row of their own under it, in two p-wells whose rings merge into one wall between them, and a bus of its own takes CAPBOT and TCAPBOT from the boosters to their taps. In each booster the CAPBOT and MID groups share one ring with a wall between them. The kit's rules for the isolated NMOS (nmosi.b to nmosi.d) set the margins: the nBuLay reaches 1.3 µm past every active inside, and the ring starts 0.4 µm from it. Each device's p-well tap lies within 1.05 µm of its active, because Magic grows the p-well only around diffusion and would otherwise leave a device's bulk unjoined. The booster cell grows from 990 µm² to 1237 µm² and the block from 64328 µm² to 73134 µm². The plan and the wiring of each bottom plate reached a fixed point in one pass of make loads and make plan, with 1.2 to 1.6 fF more on every plate and no switch more than 0.01 µm wider.

At schematic level the SFDR rose to 94.4 dB at tt, 88.8 dB at ss_bcs and 97.8 dB at ff_wcs, but the input PMOS, whose bulk is VDD, saw 1.776 V from drain to bulk at ff_wcs, and the top-plate switch 1.707 V from gate to drain. At the start of each period every plate floated until SAMPLE_B fell, and the edge of SAMPLE_B pulled the whole array, top plates included, about 0.4 V under VSS through the input PMOS. TOPSAMPLE now rises 2 ns before the period ends, so the top plates are held at VCM before the bottom plates are let go. On the extracted block that gave the figures below.

| corner | tt | ss | ff | ss_bcs | ff_wcs | ff_low |
|---|---|---|---|---|---|---|
| SFDR (dB) | 85.14 | 77.11 | 92.28 | 74.66 | 93.70 | 85.08 |
| largest device voltage (V) | 1.584 | 1.388 | 1.720 | 1.407 | 1.707 | 1.411 |
| from VDD (pJ a sample) | 1.234 | 0.994 | 1.719 | 0.966 | 1.791 | 1.110 |

Attempt 11 on the extracted block before the loads' fixed point, from `signoff sim` of the SFDR deck on a scratch configuration. The largest voltage is the drain-bulk voltage of the input PMOS of bit 6 at every corner, and it exceeds 1.6 V at ff and ff_wcs. A probe of an eight-sample record at ff showed why. A plate left at VREFP by the conversion pre-tracked down to a low input through its PMOS within a few nanoseconds, while a plate left at VREFN floated, because its PMOS stays off with the input near VSS. The wiring between the plates (582 fF from bit 6 to bit 8 and 178 fF to bit 9, in a total of 1314 fF on bit 6) then dragged the floating plate 0.31 V under VSS. The schematic, which has none of that wiring, read 0.12 V.

**Attempt 12, a reset state.** The conversion now ends with every plate on VREFN for 10 ns, and TOPSAMPLE rises 2 ns before that, so no plate is left at VREFP when the track phase begins and the top plates are held while the plates move. On the extracted block of the fixed point this gave 85.17 dB at tt, 92.27 dB at ff, 74.49 dB at ss_bcs and 93.63 dB at ff_wcs (ss and ff_low were not run), and 1.413 V, 1.601 V, 1.268 V and 1.579 V as the largest voltage, again on the input PMOS of bit 6 at all but ss_bcs. The lowest plate now fell during the reset, when the large plates dropped from VREFP within 3 ns and pushed the plates already held at VREFN through their weak down switches. The boosters drew 1.233, 1.718, 0.964 and 1.787 pJ a sample.

**Attempt 13, a slow reset.** The down switches of the reset now turn on over 20 ns, and the reset lasts 30 ns. In an eight-sample record at ff the lowest plate of bits 6 to 9 read −0.271 V with a 4 ns turn-on and a 10 ns reset, −0.239 V with 10 ns and 20 ns, and −0.177 V with 20 ns and 30 ns, where a conversion step set the lowest plate instead. The last conversion state keeps 20 ns, which the held record does not use.

| corner | tt | ss | ff | ss_bcs | ff_wcs | ff_low |
|---|---|---|---|---|---|---|
| SFDR (dB) | 85.35 | 76.96 | 92.23 | 74.57 | 93.79 | 85.00 |
| largest device voltage (V) | 1.410 | 1.272 | 1.572 | 1.268 | 1.572 | 1.272 |
| from VDD (pJ a sample) | 1.236 | 0.991 | 1.717 | 0.960 | 1.789 | 1.106 |

Attempt 13 on the extracted block of the fixed point, from `signoff sim` of the SFDR deck on a scratch configuration, with the circuit and decks of the sign-off above. The largest voltage is the gate-drain and drain-bulk voltage of the input NMOS of bit 7 at tt, ff, ff_wcs and ff_low, where the plate overshoots VREFP during a conversion step, and the drain-source voltage of XMFASTP at ss and ss_bcs. The largest gate-bulk voltage is 1.372 V (XMBOTTOM at ff). Every voltage that the kit rates stays within 1.6 V at all six corners with the testbench's drive, and the SFDR is at least 74.57 dB.

Attempts 12 and 13 ran on the layout of attempt 11 at the fixed point, so their area is that of attempt 11. The extraction holds no well junction, so the capacitance of each p-well to its nBuLay, which loads CAPBOT and TCAPBOT, is not in the simulated netlist. The kit models no such junction either. As a bound, a schematic-level run of attempt 13 at ss_bcs with 1 pF from each of CAPBOTP, CAPBOTN, TCAPBOTP and TCAPBOTN to VDD read 88.64 dB against 88.01 dB without it, and lowered the largest gate-bulk voltage of the MSB's input NMOS from 1.026 V to 0.952 V.
