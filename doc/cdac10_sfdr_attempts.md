The `sfdr` row asks for at least 66 dB at every corner. The drawn block misses it at every corner but ff and ff_wcs, and a bootstrapped input network meets it at schematic level. That network is not yet in the block's schematic or layout, so the row is missed. It is a stretch row, which signoff reports as a missed note rather than a failure, and signoff refuses a pending row under which nothing fails, so the miss stands here and in the datasheet rather than in `signoff/pending`.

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
