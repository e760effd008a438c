Design review
=============

This table keeps the faults found in the plan before any design work, the cases raised against the same plan later, and the faults found while building it. Each finding has its failing case, its severity, the fix that the project carries, and the test or run that covers it. A finding whose part is not built yet names its pending row. The figures come from the runs named in the last column, on the kit's tt models at 1.2 V unless a process or supply is named.

Findings in the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - On devices treated as shorts put the full supply across the off device of ``sg13g2_nand3_1`` ``A&B&!C``, and the prediction at 150 C was 7.8 % or more above ngspice.
     - serious
     - Every node of the cell is solved by Kirchhoff's current law with the fitted current law of every device, on devices included, so that an on NMOS passes a degraded high to the off device below it.
     - ``make playback``: rows ``A&B&!C`` and ``A&!B&C`` of ``sg13g2_nand3_1`` at 85 C and 150 C in ``reports/playback_tt.md`` (``A&B&!C`` at 150 C: 2677.3 pW written against 2705.6 pW in ngspice, -1.05 %), and ``tests/test_verify.py`` for their presence.
   * - R2
     - The gate sweep stopped below threshold, so the on-gate current, 49.0 of 52.8 pW of ``sg13g2_nand3_1`` ``A&B&C`` at -40 C, was extrapolated.
     - serious
     - A gate sweep from 0 to 1.8 V with drain, source and bulk tied, per geometry and temperature.
     - ``tests/test_fit.py::test_on_gate_current_against_nand3_input_power`` (47.0 pW of on-gate power against 49.0 pW of input power in ngspice, the rest being PMOS edge current), and playback of ``sg13g2_inv_8`` and ``sg13g2_nand3_1`` ``A&B&C`` at -40 C.
   * - R3
     - The temperature-sign fault was absorbed by a refit, and kappa alone was not identifiable from subthreshold data.
     - serious
     - The threshold is extracted at each fitted temperature by a constant current of 100 nA per square at 50 mV, and kappa is fitted to those values. ``make fit`` writes the model file, ``make views`` uses it without refitting, and ``make models`` fails when a refit differs by more than 1e-6.
     - ``[[fault]]`` ``kappa_sign`` with build ``make views``, which fails the playback.
   * - R4
     - A header copied from the kit states ``nom_temperature : 25`` in a 150 C view.
     - serious
     - Units and thresholds come from the kit, and ``nom_*``, ``operating_conditions`` and ``default_operating_conditions`` from the corner.
     - ``tests/test_library.py`` header test at 150 C, and signoff's liberty items at ``typ_1p20V_150C``.
   * - R5
     - Playback of predictions could not see a swapped ``when`` inside the writer.
     - serious
     - The playback reads every written state back from the written library through the Liberty reader.
     - ``[[fault]]`` ``swapped_when`` (``A&B&C`` and ``A&B&!C`` of ``sg13g2_nand3_1``, 238.6 and 37.9 pW in ngspice at 25 C).
   * - R6
     - A gate term linear in temperature spends the error budget at -40 C.
     - serious
     - Each gate, edge and junction term is a table in voltage whose nodes carry ln I as a cubic in 1/T, and the channel correction is cubic in 1/T too. The model file records the residual of every term.
     - ``tests/test_fit.py`` term residual tests on the tt, ss and ff model files (gate and edge terms within 1.5 %; diode, bulk and channel terms are listed misses), and playback at -40 C at every supply of the three processes, written at ``fast_1p32V_m40C`` and ``fast_1p65V_m40C`` (worst written state +0.36 % and -0.51 % in ``reports/playback_ff.md``).
   * - R7
     - A rescale kept base leakage for cells outside the view.
     - serious
     - A rescale keeps only the cells of the view it writes, and refuses by name a cell that the model does not cover, a cell that ``signoff/pending`` leaves out and a cell that the base lacks. The result takes the view's name and conditions.
     - ``tests/test_edit.py``: ``test_rescale_keeps_the_base_cells_pins_functions_and_areas`` (two of the kit's cells kept), ``test_rescale_refuses_a_listed_miss_by_name`` (``sg13g2_nor2_2``), ``test_rescale_refuses_a_cell_with_no_fitted_geometry`` (``sg13g2_dfrbp_1``) and ``test_rescale_of_a_cell_that_the_base_lacks_fails``; ``make rescale`` (round trip, OpenSTA read in ``signoff run signoff/rescale.toml``, playback).
   * - R8
     - The cache key missed the simulator version and the cell netlist.
     - minor
     - The key hashes the whole ``ngspice -v`` output and the bytes of every file that the deck reads through ``.lib`` or ``.include``.
     - ``tests/test_pool.py``, a changed byte of an included netlist changes the key.

Cases raised later
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - In ``sg13g2_nand3_1`` ``!A&B&!C`` at -40 C the on device B is isolated between two off devices, and its gate current can only leave through them. Adding its full gate current to a subthreshold-only node solution overstates the state.
     - serious
     - Gate, edge and junction currents enter Kirchhoff's law at every internal node, and the power is taken from the source currents of the solution, so nothing is counted twice.
     - ``make playback``: ``!A&B&!C`` at -40 C, 29.09 pW predicted against 29.09 pW in ngspice.
   * - 2
     - A miss at an unwritten temperature could be listed while the cell stayed in every library, and a rescale would then write it.
     - serious
     - A cell with a miss at any playback point is left out of every corner's library by a pending row ``jigstack:liberty:CELL/*/present``, the views command reads that list, and the playback fails when a written cell misses or a listed cell passes everywhere. The view and rescale subcommands refuse such a cell by name.
     - ``tests/test_verify.py`` playback decisions, and ``make views``, which leaves ``sg13g2_nor2_2`` out of all three views for its miss at 150 C (``A&B``, -5.79 %). ``tests/test_edit.py::test_rescale_refuses_a_listed_miss_by_name`` and ``test_cells_that_a_pending_row_leaves_out_are_refused``.
   * - 3
     - One threshold and one DIBL value per device type cannot hold 1.5 % across 130 nm and 260 nm devices.
     - serious
     - Every distinct (w, l, ng) is fitted on its own, and the 260 nm devices have their own parameters.
     - ``make models`` (eleven geometries in ``models/sg13g2_lv_tt.json``) and the ``doubled_length`` fault, whose 260 nm middle device moves the nand3 states by up to 385 % at 150 C.

Findings in the plan after the first release
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - With a nodeset of the output alone, ``sg13g2_mux2_1`` ``!A0&A1&S`` still stepped at ``fast_1p32V_150C``.
     - serious
     - Every node with a switch-level value, the outputs and every internal stage output, is nodeset at its level in the direct and flat decks.
     - ``make convergence``: 480 direct runs of the eight characterised cells at the nine corners and at 175 C, of which ``!A0&A1&S`` at ``fast_1p32V_150C`` converges and one steps, ``A0&!A1&S`` at ff, 1.32 V and 175 C, listed by the pending row ``release:direct-run:sg13g2_mux2_1/A0&!A1&S/fast_1p32V_175C``. The same state also steps at ss, 1.35 V and 150 C, a playback point, so ``sg13g2_mux2_1`` is left out of every view by its pending row. ``tests/test_direct_runs.py::test_starts_set_every_switch_level_node_of_the_mux`` and ``tests/test_design_power.py::test_flat_deck_starts_nets_and_internal_stage_outputs_at_their_levels``.
   * - P2
     - A rescale that kept the base's arcs under the new corner's name would carry ``sg13g2_nand3_1`` ``cell_rise`` 26 % off at 1.5 V and 40 % off at slow 125 C.
     - serious
     - A rescale drops timing and internal power groups, pin capacitance and design-rule limits. Pending row ``release:rescale-timing`` stands until they are characterised.
     - ``tests/test_edit.py::test_rescale_drops_what_the_base_corner_characterised``, and ``signoff run signoff/rescale.toml`` in ``make test``, whose OpenSTA read of both rescaled libraries passes with no warning.
   * - P3
     - A merge that refused differing ``leakage_power_unit`` values could never reach the unit conversion.
     - serious
     - A merge refuses differing ``nom_*`` values, operating conditions and ``voltage_map``, converts the leakage unit exactly, and fails on an unreadable unit.
     - ``tests/test_edit.py``: ``test_merge_converts_leakage_exactly`` (pW into nW and nW into pW, 37.9 written 0.0379 and back), ``test_merge_refuses_a_garbled_unit`` (four garbled units in base and in view), and ``test_merge_refuses_another_corner_in_both_orders``.
   * - P4
     - A leave-top-out test at 5 % could pass a junction term 4 % off at 125 C, which is then used further out at 150 C and 175 C.
     - serious
     - States are held to the state limit at 100 C and 125 C, each term is reported against its 1.5 % budget, and a node that only the full fit resolves is checked at 125 C.
     - ``make leave-top-out`` in ``make test`` (``reports/leave_top_out.md``): every state within its limit at tt, ss and ff, every term figure in the report against the budget (all geometries over it in the bulk and channel terms, ``release:term-residual``), and no node resolved by the full fit alone. ``tests/test_leave_top_out.py`` for the held-out set, the unresolved nodes, the limit and the verdict against the pending row.
   * - P5
     - The time budget did not count the new direct runs, and a wall-time speed ratio moves fourfold on two cores.
     - serious
     - The budget counts the runs, and the speed bench compares CPU seconds per state and point outside CI.
     - ``.ci/run`` from a fresh clone with an empty ``HOME``, on eight cores and pinned to two (``taskset -c 0,1``), with the time of each ``make test`` step in the CI time section below. ``make bench`` measures the CPU-time ratio of the direct ngspice run to the prediction per state and point (rows V1 and T4).

Findings of this work
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - At ngspice's default abstol of 1 pA, a lone off NMOS at -40 C read 0.54 or 0.69 pA depending on the sweep history, and ``sg13g2_nand3_1`` ``A&B&!C`` read 16.3 pW instead of 37.9 pW at 25 C.
     - serious
     - The sweep decks set ``abstol=1e-18`` and ``vntol=1e-9``. The direct, flat and stack decks set ``abstol=1e-15``, ``vntol=1e-9`` and ``itl1=2000`` (findings W4 and S3).
     - ``tests/test_direct_runs.py::test_a_state_that_converges_at_both_abstols_gives_one_power`` (``A&B&!C`` at 25 C within 1e-4 at 1e-15 and 1e-18), the sweep tolerance measurement in the manual's Sweeps section, and the playback.
   * - W2
     - Within one ngspice run, analyses after a gmin or source stepping read up to 0.5 pA more gate current into the bulk, which put the PMOS on-gate table 10 % high at -40 C.
     - serious
     - The subthreshold grid reads no gate current, and every later analysis of a sweep deck starts after ``reset``.
     - Playback at -40 C.
   * - W3
     - An operating point that ngspice reached only by stepping gmin or sources is no reference: at ss and -40 C, ``sg13g2_nand3_1`` ``A&B&!C`` drew 3.4 pA into each high input that no device accounts for at its node voltages, and the state read 8.3 pW against 2.8 pW from the devices.
     - serious
     - A direct, flat or stack run whose ngspice notes show stepping or a transient operating point fails with its own error. The playback keeps such a state as a row without a reference, which counts as a miss, and the convergence check lists it. The flat design deck starts every net and every internal stage output at its logic level.
     - ``tests/test_pool.py::test_forbidden_note_fails_a_job`` and ``test_stepped_job_raises_its_own_error_with_the_notes`` on that ss state, ``tests/test_verify.py`` rows without a reference, and every playback and design-power run, none of which steps at a written corner.

   * - W4
     - At ``abstol=1e-18`` ngspice reached some cold operating points only by stepping, and a run that fell back to the transient operating point kept its gmin shunts on every node. In the probe of the plan (Ngspice runs), 40 of 288 direct runs of ``sg13g2_mux2_1``, ``sg13g2_nand3_1`` and ``sg13g2_a21oi_1`` from -40 C to -20 C stepped, and the 15 that ended in the transient operating point were off by a median of 66 % and by up to 45 times. A probe of this release's direct decks, with the nodesets of finding P1, ran every state of the eight characterised cells at 44 points (each of the six supplies from -40 C to 175 C) outside CI. At ``abstol=1e-18`` 53 of the 1760 runs stepped, and the 11 that ended in the transient operating point were off by a median of 7.4 %, the worst being ``sg13g2_nand3_1`` ``A&!B&!C`` at tt, 1.5 V and -40 C with a negative power 9.3 times the reference. The 42 that completed gmin or source stepping agreed within 0.061 %. At ``abstol=1e-16`` 1758 of the 1760 runs converged directly, and at ``abstol=1e-15`` all 1760 did, within 5.8e-4 of the 1e-16 powers.
     - serious
     - The direct, flat and stack decks set ``.option abstol=1e-16 vntol=1e-9 itl1=2000``, and ``abstol=1e-15`` since finding S3, and a nodeset of every switch-level node (finding P1). The refusal of a stepped run stays, and no other setting is tried in its place.
     - ``tests/test_direct_runs.py``: the four states that stepped before (ss 1.08 V -40 C ``sg13g2_nand3_1`` ``A&B&!C``, ff 1.32 V -40 C ``A&!B&!C``, tt 1.5 V -40 C ``sg13g2_a21oi_1`` ``A1&!A2&!B1&Y`` and every state of ``sg13g2_mux2_1`` at tt 1.2 V -40 C) converge directly, the first agrees with a run at ``reltol=1e-6 vntol=1e-12`` within 1e-4, and the same deck at ``abstol=1e-18`` steps. ``make convergence`` and the playback at -40 C at every supply, -40 C at tt 1.5 V included.

Findings after the release with nine corners
--------------------------------------------

The release with nine corners was run from fresh clones on an AVX2 machine and against direct ngspice runs that the project had not made before. The review of the plan changes that followed (Q1 to Q5) was taken in at the same time. Q1 to Q3 concern parts that are not built yet, and their rows name the pending rows that stand for them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - On an eight-core AMD EPYC with AVX2 and no AVX-512, ``make models`` failed on a fresh clone. The tt refit differed from the committed file in 32 places (``/devices[0]/channel[0]``: -0.002457557809 against -0.002457554447), ss in 23 and ff in 50, up to 5.2e-5, ``core/m`` among them. A refit of the old code from sweep records moved by one part in 1e12 moved correction coefficients by more than 1e-6, channel[61] of the tt 0.55/0.13 um NMOS by 4.0e-6.
     - serious
     - The threshold is solved by QR, the core by Levenberg-Marquardt with the analytic Jacobian from a fixed start and scaling and then Gauss-Newton steps to the minimum, the correction in a Legendre basis by QR. A parameter that is not three standard errors is removed and listed under ``removed``, and ``make models`` refits with the committed list. numpy and scipy are pinned, and the Makefile sets one OpenMP and OpenBLAS thread. The manual's Reproducible refit section gives the method.
     - ``tests/test_refit.py``: the refit of three geometries per process from committed sweep records equals the committed files within 1e-6 in the test process, under ``OPENBLAS_CORETYPE`` Haswell, Zen, Sandybridge and Prescott (SkylakeX where the processor has AVX-512), with numpy's AVX2 dispatch off, and from records moved by 1e-12 (a move of 1e-4 shows). ``make models`` on this AVX2 machine. The largest relative move of any parameter or residual figure for records moved by 1e-12, over all 33 geometries in a probe outside CI, was 1.5e-9 (the predicted current at the worst drain point of the tt 1.12/0.13 um PMOS).
   * - S2
     - The channel correction ran away where it had no data. The ss 0.55/0.13 um NMOS correction reached 2.5e25, and the 0.74/0.13 um NMOS stack device of ``sg13g2_nand3_1`` was solved at corrections of e^20 to e^33 in six states at ss and -40 C, with net2 at 0.586 V against 0.190 V in ngspice. At -55 C an off device drew 1.4e18 A.
     - serious
     - The correction is evaluated only inside the usable gate interval of its (Vds, Vsb) grid line, interpolated between lines and fitted temperatures, and at -40 C below -40 C. Every term table is held at -40 C below -40 C. The tables go on along their last interval above 1.8 V, because a hold there put the drain current 21 times low at 2.15 V from drain to gate.
     - ``tests/test_refit.py``: every drain current of the recorded sweeps of 1 fA or more within a factor of 10 (tt, ss and ff are listed misses, see ``release:term-residual``), opposite signs only below 5 fA. The ``drain`` entry of each model file over every sweep point, and ``tests/test_fit.py::test_every_sweep_point_within_a_factor_of_10`` (listed miss, 19, 57 and 11 of 271040 points). ``tests/test_stack_nodes.py``: every node of every state of ``sg13g2_nand3_1`` within 20 mV of ngspice at tt 1.2 V 25 C (passes) and at ss 1.65 V -40 C (seven pass, ``!A&!B&!C`` is a listed miss in ``release:stack-nodes``). ``tests/test_device.py`` for the interval and the hold.
   * - S3
     - At ``abstol=1e-16``, ``sg13g2_mux2_1`` ``A0&!A1&S`` at ss, 1.35 V and 150 C reached its operating point only by source stepping, so the cell had no reference there and was left out of every view.
     - serious
     - The direct, flat and stack decks run at ``abstol=1e-15``. A stepped run is still refused and no other setting is tried. 1e-15 A at 1.65 V is a thousandth of the 1 pW floor of the state limit.
     - ``tests/test_direct_runs.py``: three cold states and the mux state converge directly and agree with runs at ``reltol=1e-6`` within 1e-4 (worst 4.8e-5), the same deck at 1e-18 steps. ``make convergence`` (480 runs, none stepped) and ``make playback``, in which ``sg13g2_mux2_1`` is within 1.84 % at every point and is written.
   * - S4
     - ``sg13g2_nor2_2`` missed inside the fitted range (``A&B`` -9.85 % at ss, 1.08 V and 125 C) and in states that its pending row did not name.
     - serious
     - The device playback found the fault: the drain diode of XP1, the 2.24/0.13 um PMOS with ng=2 whose drain is the output, is 28.5 % to 29.3 % low against a single-device ngspice run at the solved voltages, at 125 C as at 150 C. Its junction current in ngspice is almost all gate-edge current, which splits equally between the drain and the sources, while the model splits the bare junction by area (36 % to the drain). The fault lies in neither the refit nor the hold of the correction, so it is not mended here. The cell stays out of every view, and its row names every missing state, its error and this cause.
     - ``jigstack device-playback`` and ``reports/device_playback.md``; ``make playback``. The pending row names every missing state with its error.
   * - S5
     - With ``sg13g2_mux2_1`` in the views, the ``kappa_sign`` fault's build failed: the state solver found no solution of ``!A0&A1&!S`` and ``A0&!A1&S`` at ss, 1.08 V and 150 C, so ``signoff`` counted no catch. net5 sits at the supply between two off PMOS devices, on the kink of their junction currents at zero bias, and the one-sided 100 nV probe of the Jacobian straddled the kink and sent Newton back and forth by 40 nV until the iteration limit.
     - serious
     - The Jacobian comes from central differences. The views of the committed model files are unchanged to every written digit.
     - ``tests/test_stacks.py::test_node_between_off_devices_at_a_rail_settles_on_the_junction_kink`` (fails with the one-sided probe), and the ``kappa_sign`` fault in ``signoff run signoff/jigstack.toml``.
   * - Q1
     - A kit ``when`` that covers two vectors (``B&C`` of ``sg13g2_nor3_1``) breaks the one-vector rule and the mean check.
     - serious
     - Not built yet: the cell record and the per-vector groups come with the next families of cells.
     - Pending row ``release:per-vector-when``.
   * - Q2
     - A sampled CI playback cannot judge the pending rows or the written views.
     - serious
     - Not built yet: ``make playback-all`` with hashes of what it judged.
     - Pending rows ``release:playback-all`` and ``release:playback-sample``. CI still plays back every cell at every point.
   * - Q3
     - The 60-minute budget rested on a solver speed that nothing enforced.
     - serious
     - The batched solver is built (row V1). The shared direct decks and the faults that replay ``sg13g2_nand3_1`` alone are not built yet.
     - ``make bench`` (row V1) and the CI time table below, where the two-core run took 13 min 59 s. Pending rows ``release:shared-decks`` and ``release:fault-nand3``.
   * - Q4
     - Holding each voltage on its own left the runaway point of the ss 0.55/0.13 um NMOS (-40 C, Vgs -0.35 V, Vsb 1.65 V) inside the separate Vgs and Vsb ranges.
     - serious
     - As S2: Vgs is held inside the usable interval of its own grid line, interpolated between lines.
     - As S2.
   * - Q5
     - Varying the BLAS kernel alone does not make the refit reproducible: numpy's ``exp`` and ``log`` take other code on AVX-512, and unpinned wheels bring other kernels.
     - serious
     - As S1.
     - As S1, and ``.ci/run`` green on this AVX2 machine. Every geometry of each process is refitted under every setting by ``make refit-kernels`` since row X1.

Findings from a fresh clone of the refit release
------------------------------------------------

The refit release was tried from a fresh clone as a new user would, and its views were set against direct ngspice runs at points that its playback never held. The review of the plan changes named three smaller points that belong here: a miss leaves its cell out of the views and rescales of that process only, the accepted-range rule adds playback points such as tt 1.5 V 150 C, and the Makefile creates the folders it writes into because a missing output folder is refused.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - ``view`` and ``rescale`` took any supply from 0.01 V to 1.65 V at -40 C to 150 C at every process. At ss, 1.65 V and 150 C, ``sg13g2_inv_8`` ``A&!Y`` read -6.94 %, where the ss playback had no point above 1.35 V, and at 0.01 V nine of 28 states had outputs on the wrong side of half the supply.
     - serious
     - Each process accepts the supplies and temperatures between its lowest and highest playback points, and the playback holds every corner of that range: tt 1.2 V to 1.5 V, ss 1.08 V to 1.35 V, ff 1.32 V to 1.65 V, each at -40 C to 150 C. tt 1.5 V 150 C and ff 1.65 V 150 C were added to the playback. A refusal names the range.
     - ``tests/test_spec.py::test_accepted_range_of_each_process`` and ``test_a_range_without_a_corner_point_fails``; ``tests/test_edit.py::test_point_beyond_the_playback_fails`` (ss 1.65 V among the cases), ``test_point_at_the_ends_passes`` and ``test_view_beyond_the_playback_fails``. ``make playback``: every state of the written cells within the limit at the two new points (worst -3.18 % at tt 1.5 V 150 C and -2.85 % at ff 1.65 V 150 C, both ``sg13g2_nor2_2``).
   * - U2
     - A listed miss left its cell out of the views of all three processes, so ``sg13g2_nor2_2`` was missing from the ff views although every ff point was within 2.9 %.
     - serious
     - A pending row names the corners of one process (``typ_*``, ``slow_*``, ``fast_*``) or all (``*``), and the reader refuses any other pattern. The views, ``rescale``, the kit comparison and the playback leave a cell out per process, and the playback judges each cell at each process. ``sg13g2_nor2_2`` is written in the three ff views.
     - ``tests/test_pending.py``; ``tests/test_verify.py::test_a_miss_at_one_process_leaves_the_cell_out_there_only``, ``test_a_cell_written_at_the_process_of_its_row_fails``, ``test_a_cell_missing_at_a_process_without_a_row_fails`` and ``test_reports_per_process_share_the_verdict``; ``tests/test_edit.py::test_a_cell_left_out_at_another_process_is_taken``; ``tests/test_views.py::test_samples_hold_the_written_cells_in_order``; signoff's liberty items, open only for ``sg13g2_nor2_2`` at the six tt and ss corners.
   * - U3
     - A rescale of the kit's typical library kept 6 of its 84 cells and named none of the 78 it dropped, ``--cells`` wrote cells that no playback had checked (``sg13g2_inv_1``, ``sg13g2_nor2_1``, ``sg13g2_a22oi_1``), and OpenSTA reported the power of a design with leakage on 53 of its 279 instances with exit 0.
     - serious
     - ``rescale`` names every base cell it leaves out with its reason, on stderr and in a comment of the written library, and ends with a count (``kept 7 of 84 cells``). ``--cells`` takes only cells that the playback checks. ``jigstack coverage NETLIST LIBRARY...`` gives the share of a mapped design's instances that have no leakage and fails unless ``--allow-missing`` is given.
     - ``tests/test_edit.py::test_rescale_names_every_cell_that_it_leaves_out``, ``test_a_cell_that_the_playback_does_not_check_is_refused`` and ``test_rescale_refuses_a_cell_that_the_playback_does_not_check``; ``tests/test_coverage.py``, with ``jigstack/designs/majority_parity.v`` mapped by Yosys and checked against a written view and the kit's typical library.
   * - U4
     - Run from another folder, ``view`` and ``rescale`` failed with ``spec/leakage_limits.toml: missing``, even with absolute ``--models`` and ``--pending``.
     - moderate
     - The limits, the sign-off configuration, the pending list and the model files are found in the project folder, the folder above the installed package or the one that ``--project`` names.
     - ``tests/test_project.py``, which runs the installed ``jigstack`` from a temporary folder.
   * - U5
     - An existing output was truncated in place, an injected ENOSPC left it at 0 bytes with no file name, an output equal to the input overwrote it (``subset`` left 1 of 84 cells in a copy of the kit library), and a missing output folder was created.
     - serious
     - Every file goes to a temporary file in the target's folder, is read back, and is renamed over the target. An output that is an input, and a missing output folder, are refused before anything is read, and a write error names the file and leaves it as it was. The Makefile creates the folders it writes into.
     - ``tests/test_files.py``: the write error injected after a first chunk, directly and through ``jigstack subset``, a read-back that differs, an output equal to an input in six spellings, a missing folder, and the old file compared byte for byte after each failure.
   * - U6
     - ``edit`` took ``area abc``, ``area -1`` and ``capacitance 0.0042pf``. OpenSTA 3.1.0 read the area as 0 and the suffixed capacitance as the library's default, with no warning.
     - moderate
     - ``edit`` refuses a value of another kind than the old one (number, quoted string, bare word), a number with a unit suffix, and a negative area or capacitance.
     - ``tests/test_edit.py::test_edit_refuses_another_kind_of_value``, ``test_edit_refuses_a_unit_suffix_whatever_the_old_value``, ``test_area_and_capacitance_take_zero_but_not_less`` and ``test_edit_of_the_kit_library_refuses_what_opensta_misreads``.
   * - U7
     - No help text for most subcommands and options, no units on ``--vdd`` and ``--temp``, the internal name ``_number`` in a usage error, a 46-line traceback on Ctrl-C, 4 to 80 s of silence in ``view``, ``rescale`` and the fit, and ``check-model`` differences that named neither side.
     - minor
     - Help texts with units and defaults, exit status 1 for refused input and 2 for usage, one line and status 130 on Ctrl-C with every ngspice run killed, progress lines for the fit, ``view`` and ``rescale``, and units on every printed figure.
     - ``tests/test_cli.py`` (help, usage errors, statuses, interrupt, progress, ``check-model`` lines) and ``tests/test_pool.py::test_an_interrupt_kills_the_running_ngspice_and_starts_no_other``.
   * - U8
     - Product code kept for tests only (``verify.read_report``, ``Pool.run_one``, ``Kit.shipped_corners``, ``Kit.liberty_files``, ``Pool(executor=)``), ``KIT_NAME`` defined twice, ``verify`` importing through ``importlib`` for tests, and the sweep runs' gmin retry missing from the manual.
     - minor
     - Removed or merged, tests reach the product through its public functions, and the manual's Ngspice runs section gives the retry.
     - The unit suite.
   * - U9
     - A complex attribute whose list ends in a comma, ``single_area_parameterised ( 3.0, 5.5, 8.0, )``, was refused, while Yosys reads it.
     - minor
     - The reader takes a comma before the closing parenthesis and still refuses an empty value between commas.
     - ``tests/test_liberty.py::test_trailing_comma_ends_the_list`` with the round trip of ``tests/cases/liberty/trailing_comma.lib``, and ``test_empty_value_in_a_list_is_refused``.

Findings of the batched solver and the leave-top-out release
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The prediction of all 36 states of seven cells at tt, 1.2 V and 70 C took 7.5 s (8.80 s in a helper's run before this change, ``sg13g2_mux2_1`` alone 4.04 s), as long as the direct ngspice runs it stands for.
     - serious
     - Every state of a cell at every point of one process is one batch. Each device model is evaluated once per iteration over the rows that have not converged, a converged row is frozen, and a failing row is named while the others keep their values.
     - ``tests/test_batch.py``: agreement with the single-state solver within 1e-6 for every state of the seven cells at three points, a failing row by name, and bit-identical results with the rows shuffled or reversed. ``make bench`` on commit ``32aba1a``: 1.85 to 2.64 CPU ms per state and point against 193 to 220 ms for a direct ngspice run, a ratio of 115.3 with one worker process, 91.9 and 101.2 with two, and 85.4 and 83.4 with eight, against the goal of 100 (``release:speed-goal``). The faults check of ``.ci/run`` fell from 189 s to 34 s on eight cores and from 524 s to 62 s on two.
   * - V2
     - ``sg13g2_nor2_2`` ``A&B`` read -1.6 % at 115 C, -5.8 % at 150 C and -10.2 % at 175 C against direct ngspice, so the error grew with the distance from the fitted range.
     - serious
     - Two causes were found. The drain diode of XP1 (ng=2) was 28.5 % low, because the bare junction was split by area where PSP splits it nearly equally, and it is now split by the drain share that PSP's own junction currents give. The temperature forms extrapolated poorly, and the leave-top-out run chose new ones (V3). ``sg13g2_nor2_2`` is written in every view.
     - ``make playback`` with 175 C at tt and 1.2 V: every written state within 5 % at every point. ``sg13g2_nor2_2`` ``A&B`` reads -0.76 % at tt 1.2 V 150 C and -1.49 % at 175 C. ``tests/test_junction.py`` for the split.
   * - V3
     - Fitted without its 100 C and 125 C sweeps, the model of the previous release missed 70 of 160 states at ss 125 C (-18.3 % for ``sg13g2_nand3_1`` ``A&B&!C``), because a linear threshold misses the one at 125 C by 7.4 mV and a cubic in u bends away above the data.
     - serious
     - The threshold is quadratic in temperature, and the correction and the bare-junction tables are quadratic in u with a cubic below a knot: 35 C for the NMOS correction, 45 C for the PMOS correction and 25 C for the tables. No single knot for both device types passed at tt, ss and ff together.
     - ``make leave-top-out`` in ``make test``: every state within its limit at tt, ss and ff, worst -3.92 % (``reports/leave_top_out.md``). The knots tried are in the manual's Leave-top-out run section.
   * - V4
     - One bare-junction sweep point of the 1/0.13 um PMOS at ff and 10 C read 3.41e-17 A between neighbours of 6.46e-16 A and 1.2e-15 A, and the cubic of that node reached 60 times the sweep at 125 C in the reduced fit.
     - serious
     - A bare-junction point more than a factor of 1.2 off the geometric mean of its two voltage neighbours is left out of the junction and tunnelling fits.
     - ``tests/test_fit.py`` on the glitch filter, and ``make leave-top-out`` at ff.
   * - V5
     - With 175 C played back at tt and 1.2 V only, the accepted range of tt had a corner, 1.5 V and 175 C, that was never played back, and ``view`` refused every point.
     - serious
     - The accepted range spans the temperatures that every supply of the process plays back, so 175 C stays outside it.
     - ``tests/test_spec.py::test_a_temperature_played_back_at_one_supply_only_stays_outside_the_range`` with the extra temperature at either supply and at either end.
   * - V6
     - Of the two listed stack-node misses of ``sg13g2_nand3_1`` at ss, 1.65 V and -40 C, ``!A&!B&C`` now passes and ``!A&!B&!C`` still has no solution. The tt drain-current test of the refit records now misses at one point.
     - minor
     - ``release:stack-nodes`` names the one state left. The refit test at tt is a listed miss: the 1.12/0.13 um PMOS drain current of -1.80 fA at -40 C, vds 0.01 V and vsb 0.9 V is 10.25 times the model's.
     - ``tests/test_stack_nodes.py`` (16 pass, one listed miss) and ``tests/test_refit.py`` (listed miss at tt).

Findings of the review of the batched-solver release
----------------------------------------------------

The release with the batched solver was run from a fresh clone as a new user would (commit ``d1dda7e``). The eight findings below came from that run, and rows T3 to T5 carry the findings of the same name from the review of the plan changes. Each test named in the last column fails on the code of ``d1dda7e``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - On an AVX-512 machine, ``check-model --process ss`` failed under ``OPENBLAS_CORETYPE=Sandybridge`` and ``Prescott`` with "core fit: Gauss-Newton steps still 2.01e-13 after 20" at the 0.74/0.26 um NMOS, whose steps swap between two points 2e-13 apart. The refit test sampled two other geometries, so it passed.
     - serious
     - The polish ends at the first step that is at least half the step before it and moves no parameter further than its rounding floor, the move that one rounding of every residual could cause. Steps that still shrink after 20, or stop above their floor, fail. ``make refit-kernels`` refits every geometry of each process under every setting of the processor.
     - ``tests/test_polish.py::test_a_refit_that_stalls_in_its_last_bits_ends_at_the_rounding_floor`` and the cases just inside and outside the floor. ``make refit-kernels`` in ``make test``: 21 refits (tt, ss and ff under seven settings) equal the committed files within 1e-6. ``tests/test_kernels.py`` for the settings and their read-back.
   * - X2
     - Ngspice runs the PSP models on two OpenMP threads unless a deck sets ``num_threads``, whatever ``OMP_NUM_THREADS`` says, and the pool pins each run to one processor. The ss sweep deck of the 0.74/0.13 um NMOS at -40 C took 3.60 s of CPU without the setting and 2.02 s with it.
     - minor
     - Every deck template's control block starts with ``set num_threads=1``, and the pool refuses a deck without it before any run.
     - ``tests/test_decks.py`` renders one deck from every template and refuses decks without the line. The 6404 figures of that sweep deck were equal with and without it. ``make models`` on commit ``3b93fa3`` refitted all three processes within 1e-6, and the nine views equal the committed samples byte for byte.
   * - X3
     - ``jigstack view`` at one point spent about 2 s of CPU beyond its imports on the 40 states of the eight cells, because each Newton step evaluated the device model once per cell on a handful of rows. The per-cell path took 36.5 ms a state in a timing of the 40 states outside the bench.
     - serious
     - Every state of every requested cell at every requested point of one process is one batch. Each cell keeps its own node equations and linear solve, and each device model is evaluated once per iteration over the rows of every cell that uses it.
     - ``tests/test_batch.py``: ``test_each_model_is_evaluated_once_an_iteration_over_every_cell``, ``test_a_cell_gives_the_same_bits_alone_and_in_a_shuffled_batch_of_every_cell``, and agreement with the single-state solver. ``tests/test_edit.py::test_a_one_point_view_solves_every_cell_in_one_batch``. ``make views`` gives the committed samples byte for byte.
   * - X4
     - ``make bench`` timed 20 points in each cell's batch, which hid the cost of the one point that ``view`` predicts, and left the view's read and write untimed.
     - serious
     - The bench times the prediction at one point as ``view`` makes it, the same at 20 points, the read of the kit and model file and the writing of the view beside them, and one ngspice deck per state, with one worker and the cache bypassed.
     - ``make bench``, row T4.
   * - X5
     - ``jigstack --help`` took 1.4 s of wall time here (1.6 to 1.9 s in the review), because ``cli.py`` imported ``scipy.optimize``, and an interrupt in that time printed a traceback from inside scipy's import. ``--temp -4e1`` was taken for an option.
     - serious
     - ``cli.py`` holds only the entry point, which imports the rest inside its interrupt handler. Each subcommand's module is imported when it runs, and scipy only by ``fit`` and ``check-model``. A negative number in any form is a value.
     - ``tests/test_startup.py``: the help and the file-level subcommands load no scipy, an interrupt while numpy or scipy loads ends with one line and status 130 and leaves no file or cache record, an interrupt during a sweep kills its ngspice, and ``-4e1`` is a value. The test of an interrupt during a sweep hung in 3 of 6 runs on one processor, because the kernel could hand the Ctrl-C to a worker thread of the pool while the main thread slept in its wait for the runs. The workers now block it, and the test passed 10 of 10 runs on one processor, with ``tests/test_pool.py::test_a_worker_thread_blocks_the_interrupt_so_that_it_reaches_the_waiting_thread``. The help now takes 0.24 s of wall time. An interrupt before Python has finished its own start-up still prints Python's traceback, a listed miss of ``test_an_interrupt_before_the_first_statement_ends_with_one_line``.
   * - X6
     - Without a terminal each process's sweep printed one line after about two minutes, and ``make test JOBS=3`` rewrote six committed reports whose only change was ``--jobs 3`` in their headers.
     - minor
     - ``progress.py`` prints a line each time another tenth of a stage's decks has ended, by count, and the playback, convergence and leave-top-out runs are one stage each. A report's command line leaves ``--jobs`` out.
     - ``tests/test_progress.py`` (stages of 10, 11 and 88 decks), ``tests/test_pool.py::test_a_log_of_a_stage_with_more_than_ten_decks_gets_a_line_at_each_tenth`` and ``tests/test_startup.py::test_a_header_command_line_never_names_the_jobs``.
   * - X7
     - A one-attribute ``edit`` of the kit's typical library changed 2181 lines. ``edit`` of ``pin(A)/capacitanse`` added an attribute that no tool reads, and ``area 1e999`` was written and read by OpenSTA as infinity.
     - serious
     - The writer prints every statement that was read and not changed with its own text, and only new or changed statements with the fixed indentation. ``edit`` refuses a path that names no attribute unless ``--add`` is given, and any value that is not a finite number.
     - ``tests/test_edit.py``: ``test_one_attribute_edit_of_the_kit_library_changes_one_line``, ``test_misspelt_attribute_fails_without_add_and_is_added_with_it``, ``test_edit_command_refusals`` and ``test_edit_refuses_a_number_that_is_not_finite`` (``1e999``, ``inf``, ``-inf``, ``nan`` and ``Infinity``). ``tests/test_liberty.py::test_unedited_kit_library_is_written_as_read``. All 97 kit Liberty files came back as the same text in a probe outside CI.
   * - X8
     - ``jigstack coverage --help`` had no description and no exit statuses, ``jigstack --help`` listed the developer steps among the user commands, and ``rescale --help`` did not say where it names the cells it leaves out.
     - minor
     - The help lists the developer steps in a section of their own, and the coverage and rescale help are complete.
     - ``tests/test_cli.py``: ``test_the_help_lists_the_developer_steps_apart_from_the_user_subcommands``, ``test_the_coverage_help_has_a_description_and_the_exit_statuses`` and ``test_the_rescale_help_says_where_it_names_the_cells_it_leaves_out``.
   * - T3
     - The time budget relied on ``alter`` decks, which cannot set a state's nodesets, and counted fewer runs than each check makes.
     - serious
     - The budget counts states times points for each check. A shared ngspice process for the states of a cell is not used until every state reaches its own deck's operating point and power within 1e-4.
     - ``make bench`` runs the states of ``sg13g2_mux2_1`` at tt, 1.2 V and 85 C in one process with ``alterparam`` and ``reset``. Every power agreed with the state's own deck within 1e-4, but in ``A0&A1&!S`` and ``A0&A1&S`` an internal node between two off PMOS sat 3.5e-4 of the supply away, because a nodeset cannot be taken back, so the shared process stays unused (``release:shared-decks``). The CI time table below.
   * - T4
     - The speed goal at one point counted the view's Liberty read, which no solver could hide.
     - serious
     - The goal is timed on the prediction alone, from the cell records and model file in memory, with the read and the write reported beside it.
     - ``make bench`` on commit ``4371b17``: the prediction at one point took 2.849 CPU ms a state against 186.75 ms for a direct ngspice run, a ratio of 65.5 against the goal of 100, with the read of the kit and model file (11.806 ms) and the view's write (0.475 ms) reported beside it. The goal stays unmet in ``release:speed-goal``. The one-point prediction took 11.65 ms a state in the bench run on commit ``5aa277d``, before every device of the batch was evaluated in one call per iteration.
   * - T5
     - With one batch per process, a row that fails after its iteration count would stop every cell of that process, so a listed miss such as the unsolved ``sg13g2_nand3_1`` ``!A&!B&!C`` at ss, 1.65 V and -40 C would fail CI.
     - serious
     - A failed row keeps its error. ``view`` and ``rescale`` leave its cell out and name it with the state and point, on standard error and in the library's comment, and the playback and leave-top-out record no prediction for that state.
     - ``tests/test_batch.py::test_a_row_past_its_iteration_count_fails_alone_in_a_batch_of_every_cell``, ``tests/test_edit.py::test_a_one_point_view_leaves_out_the_cell_of_a_row_past_its_iteration_count`` and ``test_view_and_rescale_name_an_unsolved_cell_with_its_state_and_point``. ``release:stack-nodes`` stays a listed miss in ``make playback``.

Findings of the structure review of the batched-solver release
---------------------------------------------------------------

The same release was read for its structure, with its import graph and its repeated code. Checks imported checks, so the import graph was eleven levels deep, and several facts were held in more than one place. None of the fixes below changes a written value. The views, samples and model files are the same bytes before and after, and so are the reports, except for the command line that five of them name in their headers (row Y5) and the lines taken out of the device playback report (row Y4). ``make test`` in the working tree, ``make device-playback``, ``jigstack residuals`` and ``jigstack sweep-tolerance`` showed this.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - Y1
     - ``verify.py`` (642 lines) held the editor's point policy, the direct-run decks that ``leave_top_out.py``, ``convergence.py`` and ``bench/speed.py`` imported from it, the off-stack listing, the playback verdict, its report and a command line, so ``edit.py`` imported a check.
     - minor
     - The direct-run decks and their reading are in ``direct.py``, and the accepted range, the playback points and the state comparison in ``spec.py``. ``verify.py`` (409 lines) keeps the verdict and its report.
     - ``tests/test_project.py::test_no_module_of_the_package_imports_the_playback_verdict``, and the moved tests in ``tests/test_direct_runs.py`` and ``tests/test_spec.py``.
   * - Y2
     - ``kit.Device``, ``sweeps.Geometry`` and ``device.Device`` each declared type, w, l, ng and the diffusion figures, and the tests built models field by field in three places.
     - minor
     - ``kit.Geometry`` is the one type, held by each netlist instance and each fitted model. A model file whose key does not match its figures is refused. The tests build them through ``tests/transistors.py``.
     - ``tests/test_device.py::test_committed_devices_write_back_as_read`` and ``test_load_fails_on_a_key_that_the_geometry_does_not_give``. ``check-model`` of tt, ss and ff within 1e-6, and ``tests/test_prediction_bits.py`` bit for bit.
   * - Y3
     - ``convergence.ROW`` and ``leave_top_out.ROW_PREFIX`` parsed pending-row keys beside ``pending.py``.
     - minor
     - ``pending.py`` alone reads the row grammar, and gives the stepped runs and leave-top-out misses that the rows name.
     - ``tests/test_pending.py``: ``test_stepped_runs_read_their_rows``, ``test_a_garbled_direct_run_row_fails``, ``test_leave_top_out_misses_read_their_processes`` and ``test_a_leave_top_out_row_naming_no_process_fails``.
   * - Y4
     - The package held code that only tests called: ``stacks.solve``, ``design_power.liberty_sum`` and ``flat_deck``, ``device_playback.play``, the ``kit=None`` mode of ``states_from_kit`` and test-only parameters of ``accepted_range``. ``device_playback.NOR2_STATES`` kept the points of a miss that no longer misses, and the playback named a corner with a label such as "tt 1.2 V 85 C".
     - minor
     - The single-state solver is in ``tests/single_state.py``, and the flat design deck is rendered from a written library through ``design_power.library_circuit``. The accepted-range tests set the module's points instead of passing parameters. The ``sg13g2_nor2_2`` points were removed from the default device playback, which took 232 lines out of ``reports/device_playback.md``, every other line unchanged. A corner is always named as a corner (``typ_1p20V_85C``).
     - ``tests/test_batch.py`` and ``tests/test_stacks.py`` against the single-state solver, ``tests/test_decks.py`` and ``tests/test_design_power.py`` on the flat deck, and ``tests/test_spec.py::test_a_range_without_a_corner_point_fails``. ``make device-playback``.
   * - Y5
     - Eleven modules had a ``__main__``, with three argument styles, and ``cli.py`` forwarded ``--build``, ``--models`` and ``--jobs`` by hand while ``arguments.add_run_options`` defined them again.
     - minor
     - Every step of the Makefile is a ``jigstack`` subcommand of one parser, and the run options are defined once and taken before or after the subcommand. ``convergence`` and ``design-power`` now end with status 1, not 2, when they stop.
     - ``tests/test_cli.py``: a run option reaches the step before or after its name, a step's command line names no ``--jobs``, and the help of every step. ``tests/test_startup.py`` still holds the start-up and interrupt.
   * - Y6
     - The manual opened with 260 lines of flow, folders, options, exit statuses and progress before the device model. The README's CI times restated the review's, the 1e-6 rule was stated three times, and row P5 called the previous release's CI times its own.
     - minor
     - The manual opens with the device model, the stack solution and the views, and gives the package and the commands after the checks. The CI times are given once, in the CI time section below, and the 1e-6 rule once, in the manual's Reproducible refit section. Stale comments in ``device_playback.py``, ``verify.py`` and ``pool.py`` were removed.
     - Reading of ``doc/manual.rst``, ``README.md`` and this table.

Faults found in the first release
---------------------------------

The first release was read against the project's rules after it landed. Each fault below had a failing case and was mended. Every test named in the last column holds cases that fail on the first release's code and pass on the mended code.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - Pending row ``release:term-residual`` gave 13.6 %, 106.8 % and 75.7 % over eight geometries, while ``models/sg13g2_lv_tt.json`` held eleven geometries whose worst diode, bulk and channel residuals are 38.7 %, 194.3 % and 75.7 %.
     - minor
     - The row gives the model file's figures, and a test holds it to them.
     - ``tests/test_fit.py::test_residual_row_matches_the_model_file``, with rows one step off on each figure and a row without figures, which fail.
   * - F2
     - The I/O and SRAM round trip was skipped, and so counted as no failure, when the kit had no such Liberty file.
     - serious
     - A missing file fails the test.
     - ``tests/test_liberty.py::test_io_and_sram_round_trip_fails_without_files``, with ``PDK_ROOT`` pointed at an empty kit.
   * - F3
     - A Latin-1 byte in a comment ended the read in a bare ``UnicodeDecodeError`` with no file or line, while OpenSTA and Yosys read the file.
     - minor
     - Bytes that are not UTF-8 are read as surrogates and written back unchanged. Such a byte outside a comment or string fails with the file and line.
     - ``tests/test_liberty.py::test_latin1_bytes_survive`` and ``test_message_shows_a_byte_that_is_not_utf8`` on ``latin1_bytes.lib`` and ``latin1_name.lib``.
   * - F4
     - Five constructs that OpenSTA or Yosys reads were refused: a complex attribute without ``;`` at its line end or before ``}``, ``;`` after ``}``, unquoted operator values, arithmetic values and ``//`` comments.
     - serious
     - The reader takes each with the data the tools give it and keeps it through the round trip. The constructs and the tools' results are tabled in the manual's Liberty reader section.
     - ``tests/test_liberty.py``: round trip, OpenSTA read and Yosys read of the written text of each case, and the refusal cases.
   * - F5
     - A cache record whose figure was the string ``"0.25"`` or ``true``, or that was filed under another key, gave a figure.
     - serious
     - A record must be a table of finite numbers under its own key, or the run fails naming the file.
     - ``tests/test_pool.py::test_garbled_cache_record_fails_naming_it`` (15 garbled records).
   * - F6
     - ``sweeps.unpack`` raised a bare ``KeyError`` on a missing figure and took NaN, infinity, strings and booleans as currents.
     - serious
     - Exactly the sweep's figures, each a finite number, or the sweep fails naming the figure.
     - ``tests/test_sweeps.py``.
   * - F7
     - A term table with one node, unordered nodes, a node at 0 V or a row that mixes numbers with NaN gave NaN or wrong currents.
     - minor
     - Such a table is refused when it is made or loaded.
     - ``tests/test_device.py::test_garbled_table_fails`` and ``test_load_fails_on_a_garbled_table``. An unresolved node next to a resolved one was already evaluated as zero current with a linear fall to it, and ``test_unresolved_upper_node_is_zero_and_linear_in_current_from_the_resolved_one`` holds that.

CI time
-------

The runs below were made from fresh clones with an empty ``HOME``. The batched-solver release (commit ``32aba1a``) ran on an AMD EPYC with eight cores, AVX2 and no AVX-512. The repairs of its review ran on an Intel Xeon at 2.0 GHz with eight cores and AVX-512, with the machine otherwise idle: commit ``ec3d829`` on all eight cores, and commit ``7e04b36``, which differs from it in the manual alone, pinned to two with ``taskset -c 0,1``. ``JOBS`` follows ``nproc``. The rest of each run, about 40 s, is the virtual environment. The release with nine corners took 12 min 49 s on eight cores and 34 min 10 s on two (commits ``60aeb66`` and ``75fe77e``), and the refit release 9 min 12 s and 20 min 31 s (commits ``80b3c7a`` and ``de7a8ba``).

.. list-table::
   :header-rows: 1

   * - step
     - batched solver, eight cores
     - batched solver, two cores
     - repairs, eight cores
     - repairs, two cores
   * - ``make unit``
     - 126 s
     - 134 s
     - 309 s
     - 289 s
   * - ``make models`` (three fits, their checks and the nine views)
     - 132 s
     - 376 s
     - 153 s
     - 369 s
   * - ``make refit-kernels``
     - not a step
     - not a step
     - 42 s
     - 154 s
   * - ``make leave-top-out``
     - 33 s
     - 58 s
     - 48 s
     - 102 s
   * - ``make playback``
     - 40 s
     - 103 s
     - 47 s
     - 152 s
   * - ``make convergence``
     - 4 s
     - 9 s
     - 5 s
     - 12 s
   * - ``make rescale``
     - 9 s
     - 10 s
     - 9 s
     - 12 s
   * - ``make mapping``
     - 2 s
     - 2 s
     - 3 s
     - 2 s
   * - ``make design-power``
     - 11 s
     - 9 s
     - 14 s
     - 14 s
   * - ``make kit-median``
     - 3 s
     - 3 s
     - 5 s
     - 4 s
   * - ``make paper``
     - 2 s
     - 1 s
     - 1 s
     - 1 s
   * - ``signoff run signoff/rescale.toml``
     - 4 s
     - 9 s
     - 6 s
     - 13 s
   * - ``signoff run signoff/jigstack.toml``
     - 47 s, of which faults 34 s
     - 102 s, of which faults 62 s
     - 57 s, of which faults 39 s
     - 131 s, of which faults 71 s
   * - whole run
     - 7 min 16 s
     - 13 min 59 s
     - 12 min 15 s
     - 21 min 30 s

The unit tests more than doubled, to about 1630 of them, with the interrupt tests in subprocesses, the bit-for-bit prediction test, the text round trip of the kit's libraries and the kernel checks. ``make refit-kernels`` refits three processes under seven settings. The two-core run took 21.5 minutes of the 60 that CI allows. A two-core run of commit ``dd445c8``, before the structure repairs and with other work on the other six cores, took 24 min 32 s.
