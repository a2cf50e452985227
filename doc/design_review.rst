Design review findings
======================

The shared review of the cacmatch plan lists twelve findings, R1 to R12, its second round five
more, R13 to R17, and its third round five, R18 to R22. This table keeps, for each, its
severity, the failing case, the fix and the test or run that covers it, or the issue that will.
The third round gives no severities, so those of R18 to R22 are set here on the scale of the
earlier rows. cdac10 has boosted input and top-plate switches. Their booster is described in
``cacmatch/booster_circuit.py``, drawn by ``cacmatch/booster.py`` and signed off with the block
(``doc/cdac10.md``). The split cdac12 is planned and studied (``designs/cdac12.yaml``) but not
laid out, and the comparator is not built, so the rows that need one of them name the issue that
will cover them, and each open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 25 37

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Switching bit k up on both sides and reading the step of ``v(TOPP,TOPN)`` gives a
       differential step of about zero, so every weight reads as noise.
     - Top plates rest at ``VCM``. Each bit is switched up and down on each side in turn, and
       the steps of ``v(TOPP)`` and ``v(TOPN)`` are read separately. The differential weight is
       the mean of the two single-ended weights.
     - ``benches/cdac10/linearity.sp`` measures each side's step on ``v(TOPP)`` or ``v(TOPN)``
       alone and prints ``sp0`` to ``spt`` and ``sn0`` to ``snt``, and
       ``cacmatch/post.py`` forms the differential weights from them.
       ``tests/test_linearity_bench.py::test_each_side_read_on_its_own`` requires every
       single-ended share to lie within 1 % of its binary value on the extracted block and
       the deck to read no ``v(TOPP,TOPN)``. ``tests/test_post.py`` checks the weights
       formed from the steps.
   * - R2
     - high
     - ``.noise`` at the top plate during sampling integrates the voltage across the switch
       network and overstated the sampled noise by up to seven times.
     - The bench forms the charge-referred voltage of each side with noiseless B sources and
       takes ``.noise`` on the difference of the two sides. Doubling the upper frequency must
       change the result by less than 1 %.
     - ``benches/cdac10/noise.sp`` forms ``v(TOPx) - sum(C_k / C_total * v(Bx<k>))`` with
       noiseless B sources, the shares measured by a transient in the same deck, and takes
       ``.noise`` on each side and on their difference, to 10 THz and to 20 THz. ``python3 -m
       cacmatch.post noise`` fails when doubling the upper frequency moves the result by 1 % or
       more (``tests/test_post_noise.py`` tries 0.99 % and 1.01 %).
       ``tests/test_noise_settling.py::test_noise_band_covers_the_sampling_network`` checks the
       same on the extracted block at tt, ss and ff, and
       ``tests/test_noise_settling.py::test_noise_against_kt_over_c`` holds each corner within
       10 % of ``sqrt(2 kT / C_top)`` from the extracted netlist.
   * - R3
     - high
     - A unit 20 % larger in side adds 0.44 unit (0.21 LSB of differential DNL), and LVS merges
       parallel units within 1 %, so any bit of 64 or more units passes.
     - The patch grows the MIM of one unit of a bit of at most 32 units to 1.4 times the side,
       inside its Metal5 plate.
     - Fault ``unit_enlarged_lvs`` in ``signoff run signoff/cdac10.toml``. Its patch grows
       the first unit of bit 5 (32 units) from 2.0 to 2.8 um, and LVS then refuses the bit
       (128 against 131.84 um2 of MIM, 3 %). The same patch also breaks MIM.c in DRC. Fault
       ``unit_enlarged_dnl`` plants the same change and is caught by ``spec:dnl_nominal``
       at 0.86 to 0.88 LSB over tt, ss and ff in ``.ci/run`` on a clean clone of 84d6bb7.
   * - R4
     - high
     - The TopMetal1 straps alone are about 0.3 pF a side, far above the kT/C bound of 62 to
       81 fF, so removing units never cuts the total below the bound.
     - The patch joins only a short row of at most six units to the top-plate net, trims the
       straps to it and ties every other top plate to ``VSS``.
     - Fault ``ktc_cut`` in ``signoff run signoff/cdac10.toml``, caught by
       ``spec:ktc_noise``. Its patch keeps two units a side on the top plate (one each of bits
       6 and 9), and its first lines give the extracted top-plate capacitance, 20.6 to 23.0 fF
       over the corners. In ``.ci/run`` on a clean clone of d5ddf52 the row read 0.488 mV at
       ss and 0.523 and 0.581 mV at tt and ff. A first version with five units (40 to 46 fF)
       read 0.352 mV at ss with the noise integrated to 100 GHz, too close to the 0.35 mV row
       to count as caught, and was cut to two.
   * - R5
     - high
     - The centroid check traced bottom plates to pins reached only through switch diffusion,
       and the kit's connectivity has no MIM or Vmim layer, so every unit came out unconnected.
     - The top cell labels every trunk (``BP<k>``, ``BN<k>``, ``BPT``, ``BNT``) and every port.
       The check traces its own connectivity, groups units by labelled bottom-plate net,
       counts each bit and infers the grid per axis.
     - ``cacmatch centroid`` (``cacmatch/inspect.py`` traces MIM, Vmim and TopMetal1 for the
       top plate and Metal5 down to Metal2 for the bottom plate). Tests:
       ``tests/test_layout.py::test_every_port_is_labelled_in_the_top_cell``, the layout tests
       that group the 2048 units by net, and ``tests/test_centroid.py`` with the hand-worked
       4 by 4 case. Faults ``msb_unit_at_edge`` (the MSB centroid moves by 0.0401 pitch) and
       ``dummy_ring_deleted`` run in ``signoff run signoff/cdac10.toml``.
   * - R6
     - medium
     - Reading the held charge with every bottom plate at ``VREFN`` drives a top plate to about
       -0.6 V at full scale, which forward-biases the NMOS top-plate switch.
     - The held charge is read in the first conversion state, with the input at -1 dBFS.
     - ``python -m cacmatch.benches`` writes ``benches/cdac10/sfdr.sp``, and
       ``tests/test_benches.py::test_committed_deck_is_generated`` requires the committed deck
       to equal its output. The deck samples a sine of 31 cycles in 64 samples at -1 dBFS with
       the block's own phases and reads the held differential top-plate voltage at the end of
       the first conversion state, with side P's MSB at ``VREFP`` and the rest at ``VREFN`` and
       side N the complement. The plates then step through the rest of the conversion of the
       ideal code. The bench ``sfdr`` of ``signoff/cdac10.toml`` runs the deck at six corners
       for the ``sfdr`` row, and ``python3 -m cacmatch.post sfdr`` takes the FFT of the 64
       held values. ``tests/test_post_sfdr.py`` holds the post-processing with synthetic
       records whose third harmonic lies at -66.05 and -65.95 dBc, and
       ``tests/test_benches.py::test_sfdr_floor_of_ideal_block`` requires at least 90 dB from
       the deck on ideal stand-ins of cdac10 and of a 5-bit single-ended plan. In the sign-offs
       of ``.ci/run`` on clean clones of 3fd880a and of 7d4faa4, from the second of which
       ``doc/cdac10.md`` was written, the row read 74.52 dB at ss_bcs, its worst corner, and
       77.07 to 93.76 dB at the other five, with the isolated p-wells of R15. ``post sfdr --stress`` now
       holds all six voltages of the top-plate switches, their junctions included, and the
       well junctions of their p-wells (R15).
   * - R7
     - medium
     - Averaging the up and down steps still leaves about 0.04 LSB of DNL from off-switch
       leakage at ff and 85 C.
     - Top plates rest at ``VCM``, each state is sampled twice and the step is extrapolated to
       the switching edge. The bench is compared once with an ideal top-plate switch outside
       the signed-off block.
     - ``benches/cdac10/linearity.sp`` samples each state at 75 % and 95 % of its length and
       takes each step at the middle of the edge.
       ``tests/test_linearity_bench.py::test_leakage_at_ff_drops_out`` runs the deck at ff
       and 85 C on the extracted block with its drawn top-plate switches and with ideal
       switches in their place (the ideal ones only in the test's own deck), and the weights
       differ by at most 0.0143 LSB, at bit 9. The same pattern appears at tt (0.014 LSB at
       bit 9), where it comes from the voltage-dependent drain junction of the top-plate
       switch, so the leakage itself drops out.
       ``tests/test_linearity_bench.py::test_ideal_top_switch_leaves_the_summed_capacitances``
       shows the ideal-switch weights within 0.0012 LSB of the summed capacitances (a scratch
       run of the test's decks on the extracted block of 4ecd582).
   * - R8
     - medium
     - A project pending row ``cdac10:*`` covers nothing, so every failing item counts as
       failed and the run is FAIL.
     - One row per failing item, each removed as soon as nothing fails under it.
     - ``signoff/pending`` holds no ``cdac10`` row and no wildcard. It held one
       ``cdac10:spec:ROW`` row for each of the six binding rows until their benches landed in
       84d6bb7 and d5ddf52, which removed them. ``cdac10:spec:sfdr`` was added in 83368f8 and
       removed in 9650fc9, because signoff reports a missed stretch row as a note and refuses a
       pending row under which nothing fails. The lock check of ``signoff run`` in ``.ci/run``
       compares the list with the locked one, and in ``.ci/run`` on a clean clone of 8d113b0
       the sign-off of cdac10 passed the lock check and ended in PASS (``doc/cdac10.md``).
   * - R9
     - medium
     - Per-unit mismatch sources added to the schematic for the stated-A_C path make LVS
       refuse the block.
     - The sources live only in cacmatch's own decks, never in the signed-off netlist.
     - ``tests/test_layout.py::test_schematic_lists_every_active_unit`` requires every instance
       of the schematic of ``cdac10_array``, the array cell that ``signoff run`` signs off
       beside the block, to be a ``cap_cmim``, and LVS in ``signoff run`` passes on it.
       ``tests/test_size.py::test_stated_path`` runs ``cacmatch size --ac``, finds the
       ``agauss`` sources in the project's own Monte Carlo deck in its build folder, and
       requires the schematic of the plan it writes to hold 2048 ``cap_cmim`` units and no
       ``agauss``. ``tests/test_mismatch.py`` checks that the stated deck draws 2 %·um and the
       kit's library 1 %·um. The kit carries statistics for ``cap_cmim``, so the plan takes A_C
       from the kit and no ``tool:`` row is needed for the Monte Carlo rows.
   * - R10
     - low
     - ``cacmatch weights build/cdac10_ext.spice`` names a file that nothing writes.
     - ``make extract`` runs ``signoff extract`` and copies the netlist.
     - ``make extract`` writes ``build/cdac10_ext.spice`` and
       ``build/cdac10_array_ext.spice`` from ``build/extracted/``. ``python -m
       cacmatch.report`` reads the second, and ``tests/test_linearity_bench.py`` the first.
       ``cacmatch weights build/cdac10_ext.spice`` reads the first (``tests/test_weights.py``).
   * - R11
     - high
     - ``reltol=1e-6 abstol=1e-15`` on a full-size array gave no operating point in ten
       minutes, so 40 samples cannot fit in CI.
     - ``reltol=1e-4 abstol=1e-12 vntol=1e-6`` with a maximum step of about 1 ns, one thread a
       run, and a full extracted sample timed before the 30 s budget is fixed.
     - ``tests/test_linearity_bench.py::test_weights_agree_across_solver_tolerances`` runs
       the linearity deck on the extracted block at the deck's settings and at
       ``reltol=1e-5 abstol=1e-13 vntol=1e-7``, and requires the weights to agree within
       0.001 LSB. A sample at tt took 36.9 s of wall time in the project's CI of commit
       476f8dd, with states of 120 to 200 ns, against the budget of 30 s. Every state now
       lasts 80 ns.
       ``tests/test_linearity_bench.py::test_one_sample_within_its_budget_in_iterations``
       holds the sample to 16400 transient iterations, the 30 s of that CI machine at its
       rate of 20198 iterations in 36.9 s, so it is decided alike on every machine. The wall
       time is no longer tested, because a limit is a count, and ``make test`` prints it.
       ``tests/test_linearity_bench.py::test_states_long_enough_at_ss`` requires the weights
       at ss to stay within 0.001 LSB of those with states of 240 ns. ``.ci/run`` prints the
       wall time of one Monte Carlo sample of the sign-off run.
   * - R12
     - low
     - The plan set the pitch from TopMetal1 width and space, and overstated the noise margin.
     - Pitch is side + 1.44 um (MIM enclosure by Metal5 on both plates and the wide Metal5
       space), unit 5.7 to 7.6 fF, both arrays about 0.031 mm2, noise about 40 uV.
     - ``tests/test_layout.py::test_pitch_follows_the_rules`` (3.44 um read from the drawn
       units against the kit's rules) and ``tests/test_plan.py`` (a plan pitch of 3.435 um
       fails against the rule minimum of 3.440 um). ``cacmatch size`` now writes the plan, and
       ``tests/test_size.py::test_committed_plan_matches_its_generator`` runs it again.
       ``tests/test_size.py::test_predicted_figures_by_hand`` compares its noise, area and
       energy with hand figures, and ``tests/test_size.py::test_router_sets_the_least_unit``
       shows why the unit is 2.00 um. The model alone asks for 1.70 um (4.6 fF), below the
       1.9 to 2.2 um expected here, and the router's TopVia2 pad, which needs a pitch of
       3.41 um, sets the unit at 2.00 um (6.32 fF, pitch 3.44 um). The predicted sampled noise
       is 41.1 uV at 85 C, and ``signoff run signoff/cdac10.toml`` gives
       ``cdac10_array.area_um2`` = 32511 for both arrays against 30673 predicted for the
       arrays and rings alone. In ``.ci/run`` on a clean clone of d5ddf52 the noise bench
       measured 42.8 uV at ff (85 C) on the extracted block, 7 % above ``sqrt(2 kT / C_top)``
       with the wiring in ``C_top``.
   * - R13
     - high
     - The kit's ``cap_cmim`` holds a 55 mOhm series resistor. On the charge-referred voltage
       the resistors of a side leave a white floor whose share of kT/C over a band is
       4·R·C_u·Δf, about 2 % at cdac12's 17.9 fF unit over 10 THz, so doubling the upper
       frequency moves the result by more than the 1 % that the noise post-processing allows.
     - The post-processing subtracts the floor computed from the netlist (the unit count and
       the kit's resistor) before the 1 % test, and prints it.
     - Not covered yet. The noise deck of every plan now comes from
       ``python -m cacmatch.benches``, but ``python3 -m cacmatch.post noise`` does not subtract
       the floor. cdac10 and cdac8 have the 6.3 fF unit, where doubling the upper frequency moved
       the result of cdac10 by 0.57 % at tt in the run of 4ecd582, and
       cdac12 stands as ``unbuilt:cell:cdac12`` in ``signoff/pending``.
   * - R14
     - high
     - The stage targets of CI added to 63 minutes against the 60-minute budget with three
       blocks, and a 64-sample SFDR record costs about 4 minutes a corner on one core.
     - Per-block targets on 2 cores that add to 58 minutes (cdac10 15, cdac8 5, cdac12 25), and
       an SFDR record of 15 cycles in 32 samples where 64 samples cost more than four
       linearity samples.
     - Partly covered. ``.ci/run`` prints the time of every stage, each block's sign-off a
       stage of its own, and the sweep of ``tests/test_sizes.py`` prints its own wall time and
       the core count. In ``.ci/run`` on a clean clone of 1c798d5 held to two cores the
       sign-off of cdac10 took 552 s against its 15 minutes and that of cdac8 236 s against
       its 5, and the whole run 22 min 20 s. With the three crossing corners and the energy
       testbench, the same on a clean clone of 4db0a96 took 881 s for cdac10 and 370 s for
       cdac8, which misses its target of 5 minutes, and 30 min 31 s in all. cdac12 is not built
       (``unbuilt:cell:cdac12``). The SFDR record is 31 cycles in 64 samples with a maximum
       step of 20 ns, about 920 transient iterations a period at tt on the extracted cdac10
       in a run of six periods, so 65 periods stay below the 65600 iterations of four
       linearity samples. Its six corners took 71 to 102 s each of ngspice analysis time in
       ``signoff run signoff/cdac10.toml --only spec`` with three cores. In ``.ci/run`` on a
       clean clone of 6b80c8e held to two cores the sign-off of cdac10 with the SFDR
       testbench took 1163 s, which misses its target of 15 minutes, that of cdac8 340 s and
       the whole run about 37 minutes. The other cores of the machine were busy with other runs
       at the time. ``tests/test_benches.py::test_sfdr_floor_of_ideal_block`` runs the deck on
       an ideal stand-in in ``make test``. With two boosters a side and a whole conversion a
       period in the SFDR deck, the sign-off of cdac10 in ``.ci/run`` on a clean clone of
       b24326a held to two cores took about 38 minutes, while two other runs of ``.ci/run``
       shared those cores, and the SFDR deck alone took 1896 s of ngspice analysis time over
       its six corners in the eight-core run of the same commit, against 500 s for the energy
       deck and 974 s for the 46 linearity runs. The target of 15 minutes is missed. A record
       of 15 cycles in 32 samples, which this row allows, is not yet tried. In ``.ci/run`` on
       a clean clone of 24467ad held to two cores, with a six-core run of the same commit on the
       other cores for its first 27 minutes, the sign-off of cdac10 took 2157 s and its track
       testbench 178 s, that of cdac8 356 s and 54 s, ``make test`` 588 s and cdac6se 120 s,
       and the whole run 58 min 14 s. The decks were then made cheaper, each within a stated
       band of the one it replaced (R21), and the 64-sample SFDR record was kept, because the
       32-sample one moved the largest device voltage by 13 mV at ff_wcs. In ``.ci/run`` on a
       clean clone of 20ed1be held to two cores the sign-off of cdac10 took 1221 s and its
       track testbench 49 s, that of cdac8 180 s and 17 s, and the whole run 34 min 24 s.
       With ``trtol=10`` in every deck, longer steps in the linearity and energy decks and a
       shorter track record, ``.ci/run`` on a clean clone of 8d113b0 held to two cores took
       1024 s for the sign-off of cdac10 and 27 s for its track testbench, missing the target of
       15 minutes by 151 s, 174 s and 14 s for cdac8 (target 5 minutes), 413 s for ``make test``
       (8 minutes) and 29 min 46 s in all, within the 32 minutes of today's stages. With the
       isolated p-wells of R15, the reset before each track phase and ngspice's default trtol
       in the SFDR deck, ``.ci/run`` on a clean clone of 3fd880a held to two cores with an empty HOME took 1338 s for
       the sign-off of cdac10 and 30 s for its track testbench, missing the target by 468 s,
       173 s and 14 s for cdac8, 470 s for ``make test`` and 36 min 19 s in all, past the 32
       minutes of today's stages and within the 60 minutes of the CI.
   * - R15
     - high
     - A bootstrapped input switch at ff and -1 dBFS sees about 2.6 V from gate to plate at the
       start of every track phase, while the plate still sits at 0 V, and ``signoff`` checks
       no voltage across a device.
     - Every gate-source and gate-drain voltage stays within the kit's rating over the whole
       cycle when each conversion state sets one trial bit and clears at most the bit before
       it, and when the down switches of the reset turn on over 20 ns, as in the SFDR
       testbench, and a project check reads the largest over the SFDR run at every corner.
     - Covered. ``python3 -m cacmatch.post sfdr --stress`` reads the largest \|Vgs\|, \|Vgd\|,
       \|Vds\|, \|Vgb\|, \|Vdb\| and \|Vsb\| of every device that the SFDR deck lists, the input
       switches, the top-plate switches and both boosters of each side, with the bulk that the
       block's schematic gives each, over the whole run at every corner, and fails above the
       kit's VGS_MAX, VGD_MAX, VDS_MAX, VGB_MAX, VDB_MAX and VSB_MAX of sg13g2_moslv_parm.lib
       (``cacmatch/stress.py``). It also holds the reverse voltage of every well junction to
       the breakdown of the kit's junction diode models and the forward voltage to 0.3 V.
       ``tests/test_stress.py`` holds the ratings read from the kit, a case 1 mV past each
       rating, the worst of two devices in both orders for each voltage, a device line without
       a bulk, broken logs, the junction limits and an ngspice run of
       ``tests/cases/stress_brackets.sp``. The deck also reads the gate and bulk of the MSB's
       input NMOS at the instant of its largest \|Vgb\|, and ``post`` holds the two to 1 mV
       (``tests/cases/stress_probe.sp``). Every NMOS on a boosted gate or drain sits in an
       isolated p-well with its bulk on CAPBOT, MID or TCAPBOT, and the SFDR deck holds the top
       plates at VCM and resets every bottom plate to VREFN over 30 ns before each track phase.
       Attempts 11 to 13 in ``doc/cdac10_sfdr_attempts.md`` record the steps. In
       ``signoff run signoff/cdac10.toml`` on the tree of 5da211b, on six cores, every binding
       row held, the six faults were caught and the SFDR read 74.57 dB at ss_bcs and 76.96 to
       93.79 dB at the other corners. The largest device voltage was 1.572 V at ff, the largest
       gate-bulk voltage 1.372 V and the largest reverse voltage of a well junction 2.214 V, the
       NWell on CAPTOPP at ff_wcs. A step of many bits at once fails the kit's 1.6 V rating at
       ff, and a faster reset reached 1.601 V there (attempt 12), so ``doc/cdac10.md`` gives the
       drive as a condition of use. It also gives conversions at 1 MS/s, as in the SFDR
       testbench: the top plates float during a conversion and the top-plate switches leak into
       them, most at ff and 85 C, and a conversion with trials ten times longer misses the
       0.25 LSB INL of the specification at ff.
   * - R16
     - high
     - ``.noise`` linearises at the DC operating point, where a boosted gate settles near 0 V
       through gmin, so every input switch is off in the noise network.
     - The noise deck holds each boosted gate at its track value through a source on the inner
       node, and the result is compared once with a transient-noise run.
     - Partly covered. The noise deck holds GP, GN, GTP and GTN at 1.5 VDD through a source and
       a resistor of 1 TΩ, which ``alter`` sets to 1 mΩ after the transient that measures the
       shares, so every input switch and top-plate switch is on at the operating point of
       ``.noise``. ``tests/test_noise_settling.py`` compares the result with kT/C of the summed
       top-plate capacitance at tt, ss and ff, and the fault ``ktc_cut`` stays caught. The
       comparison with a transient-noise run is not made: ngspice 45 draws transient noise
       only from ``trnoise`` sources, not from the kit's devices.
   * - R17
     - medium
     - ``cacmatch size --bits 9`` and ``cacmatch place`` build a block that ``cacmatch verify``
       could not judge, and a single-ended plan had no deck.
     - For a plan without a block of the project, verify writes a configuration under
       ``build/verify/NAME/`` from the plan's own specification and runs ``signoff`` on it
       unchanged, saying that this characterises the plan and is not the sign-off.
     - ``tests/test_sizes.py`` sizes and places every N from 4 to 12 differential and 5, 6
       and 9 single-ended, and requires every view, a passing centroid check, every unit and
       switch in the schematic and every port labelled. ``cacmatch verify`` writes such a
       configuration for any plan without one, from decks of ``python -m cacmatch.benches``,
       and says that it characterises the plan. ``tests/test_verify.py`` checks the
       configuration, the rows taken from the plan's own specification and the refusals, and
       ``.ci/run`` sizes, places and verifies a 6-bit single-ended plan in a stage of its own,
       with its datasheet and the project's six faults.
   * - R18
     - high
     - The kT/C bound at 0.2 mV is 189 fF a side at 0 C and 247 fF at 85 C, while one upper
       unit of cdac12 (27.2 um square) is 1.0 to 1.23 pF over the capacitor corners. One unit
       left on ``TOPP`` still gives 99 uV at ff, so cdac10's recipe of up to six units cannot
       fail ``spec:ktc_noise``, and a unit grown to 1.4 times the side does not fit the
       28.65 um pitch.
     - For cdac12 ``ktc_cut`` detaches every upper unit and the bridge from ``TOPP`` and trims
       the straps, with the extracted ``TOPP`` below 150 fF at every corner. The unit-enlarged
       faults grow a one-unit step by 1.5 % in side (3 % for LVS, about 1.9 LSB of weight).
     - Not covered yet. The committed plan of cdac12 has an upper unit of 27.85 um square,
       1.05 to 1.28 pF over the capacitor corners, at a pitch of 29.29 um, so the failing case
       holds for it too. It is not laid out, and ``tests/faults/`` holds the patches of cdac10
       alone. The issue "cdac12 laid out and signed off" will cover it, and
       ``unbuilt:cell:cdac12`` stands open in ``signoff/pending``.
   * - R19
     - high
     - A fixed 4kTγ/gm per device read at mid-integration is infinite or negative for the
       latch PMOS (VGS = VDS = 0) and 59 times too large for the latch NMOS, so the noise bench
       would read many times too high. The extracted netlist renumbers its devices, and a
       series source cannot sit at the gate of a cross-coupled device.
     - Drain-to-source channel-noise current sources between labelled nets, each
       sqrt(4kTγ·gm) times a unit ``trnoise``, with gm following the terminal voltages through
       a table of the kit's model at the corner. The integration nodes and latch outputs are
       labelled and brought out as test pins, and the fit is compared once with the closed form
       (30 %) and once with the noise step halved (10 %).
     - Not covered yet. The comparator is not built, and the project has no comparator bench,
       post-processing or test. The locked ``signoff/comparator.limits.toml`` is in the
       project, with the ``noise`` row at most 0.58 mV on ``noise.sigma_mv``. The issue "The
       StrongARM comparator, sized against the noise budget of cdac10 and signed off" will
       cover it, and ``unbuilt:cell:comparator`` stands open in ``signoff/pending``.
   * - R20
     - medium
     - At 12 bits LSB / sqrt(12) is 0.167 mV, below cdac12's kT/C limit of 0.2 mV, so the
       budget rule leaves no share for the comparator. The 0.58 mV comparator is 1.0 LSB rms
       at 12 bits, and the thermal noise would be 3.7 times the quantization noise, about 1.9
       bits lost.
     - The comparator serves cdac8 and cdac10, and the plan says so. A comparator for cdac12
       would need its own rows in 12-bit LSB and is not part of this plan.
     - Partly covered. The plan (``architecture.md``, Block comparator) says that the
       comparator serves cdac8 and cdac10 and that a comparator for cdac12 is not part of the
       plan. The locked ``signoff/comparator.limits.toml`` in the project sets its rows for
       10 bits, with ``noise`` at most 0.58 mV and ``kickback`` at most 0.25 LSB of cdac10
       (2.34 mV), and no file of the project holds comparator rows for cdac12. The comparator
       itself is not built. The issue "The StrongARM comparator, sized against the noise
       budget of cdac10 and signed off" will cover it, and ``unbuilt:cell:comparator`` stands
       open in ``signoff/pending``.
   * - R21
     - high
     - The stage targets in force added to 33 minutes for the stages that already ran, while a
       two-core run of them took about 37 minutes, and the budget had no stage for cdac12 or
       the comparator.
     - A budget rebuilt from measured stage times, with stages for cdac12 (12 minutes) and the
       comparator (8 minutes), and cheaper methods for the costly benches where a test shows
       them within a stated band of the present one.
     - Partly covered. The targets on two cores for the stages that run today are venv 1 min,
       build 1, ``make test`` 8, cdac10 with its track testbench 15, cdac8 with its track
       testbench 5 and the 6-bit verify 2, 32 minutes in all. Every cheaper deck was run beside
       the deck it replaced on the extracted cdac10 and cdac8 by ``python -m cacmatch.methods``
       (``doc/cdac10_methods.md``, ``doc/cdac8_methods.md``, every figure within its band), and
       ``tests/test_methods.py`` holds each band just inside and just past and fails a missing or
       garbled run. In ``.ci/run`` on a clean clone of 8d113b0 held to two cores with an empty
       HOME the stages took venv 22 s, build 15 s, ``make test`` 413 s, cdac10 1024 s and its
       track testbench 27 s, cdac8 174 s and 14 s, the datasheets 1 s each and the 6-bit verify
       95 s, 29 min 46 s in all, with SIGNOFF PASS for cdac10, cdac8 and the 6-bit plan. The
       cdac10 stage misses its target of 15 minutes by 151 s. Its SFDR deck took 1153 s of the
       1627 s of ngspice analysis time of its benches before the faults, 185 to 202 s a corner.
       Three recorded attempts to make that deck cheaper failed their bands (README, Cheaper
       decks). The record of 15 cycles in 32 samples took 154 to 213 s a corner against 353 s,
       with the largest device voltage 13.0 mV lower at ff_wcs and 6.6 mV lower at tt. The
       conversion states after the first, merged or shortened, took 83 to 192 s, with the
       largest voltage up to 184 mV higher. A relative tolerance of 1e-3 took 177 to 186 s,
       with the largest voltage 5.8 mV lower at ss_bcs. The deck kept had 3e-4 and
       ``trtol=10``, 206 to 217 s a corner against 298 to 316 s for the replaced one in the
       study, where the runs shared the machine. With the isolated p-wells of R15, ``trtol=10``
       moved the largest device voltage by 6.0 mV at ss_bcs in the study of 6f75950, past its
       band of 5 mV, so the SFDR deck keeps ngspice's default since c8eaeaf, 267 to 277 s a
       corner against 387 to 389 s in the study of that commit (``doc/cdac10_methods.md``). In
       ``.ci/run`` on a clean clone of 3fd880a held to two cores with an empty HOME the stages took venv 24 s,
       build 16 s, ``make test`` 470 s, cdac10 1338 s and its track testbench 30 s, cdac8 173 s
       and 14 s, the datasheets 1 s each and the 6-bit verify 112 s, 36 min 19 s in all, with
       SIGNOFF PASS for cdac10, cdac8 and the 6-bit plan. The cdac10 stage misses its target by
       468 s and the whole run misses 32 minutes by 4 min 19 s. The best time of the cdac10
       stage on two cores remains that of the run of 8d113b0, 1051 s with its track testbench,
       on the network that R15 replaced. With the split plan of cdac12 and its study, whose
       tests run in ``make test`` and size ``designs/cdac12.yaml`` again beside the others,
       ``.ci/run`` on clean clones held to two cores with an empty HOME passed in 39 min 24 s
       (0fd8730) and 40 min 44 s (da577d1). ``make test`` took 482 s and 494 s against its
       8 minutes, the sign-off of cdac10 1490 s and 1511 s and its track testbench 32 s and
       39 s, with the decks of 3fd880a. Stages that the change does not touch took longer than
       in the run of 3fd880a as well (the build 22 s against 16 s in the second run), so the
       machine ran slower in that session. cdac12 and the comparator have no stage yet
       (``unbuilt:cell:cdac12``, ``unbuilt:cell:comparator``).
   * - R22
     - high
     - At 12 bits 0.001 LSB is 0.29 uV, while the 10-bit decks set ``vntol`` to 1 uV. cdac10's
       prototype agreed within 0.47 uV, which is 0.0016 LSB at 12 bits, so the tolerance test
       would fail on solver noise alone.
     - The 12-bit linearity deck sets ``vntol=1e-8`` and ``reltol=1e-5``, affordable with about
       130 units a side, and keeps its 0.001 LSB test.
     - Not covered yet. ``python -m cacmatch.benches`` writes ``reltol=1e-4 abstol=1e-12
       vntol=1e-6`` into the linearity deck of every plan, the 12-bit ones included, and
       ``tests/test_linearity_bench.py::test_weights_agree_across_solver_tolerances`` runs on
       cdac10 alone. The issues "cdac12 planned: the split array with its bridge and redundant
       step, sized, modelled and studied" and "cdac12 laid out and signed off" will cover it.
       ``unbuilt:cell:cdac12_split`` and ``unbuilt:cell:cdac12`` stand open in
       ``signoff/pending``.
