jigstack reference manual
=========================

jigstack predicts the leakage of every input state of an sg13g2 standard cell from the cell's transistors, at any temperature and supply, and writes the result as Liberty leakage views. The device currents come from a model fitted to ngspice sweeps of the kit's PSP models, and each state is solved at node level with that model. Every number in a written view comes from the project's own ngspice runs, except the cell area, which is the LEF size.

Device model
------------

The channel current follows the subthreshold law of *Power Dissipation Analysis and Optimization of Deep Submicron CMOS Digital Circuits*, Section II, equations (1), (3) and (5), continued above threshold by an EKV-style interpolation so that an on device stays finite and monotonic:

.. code-block:: text

   I_ch = I_o (T/T0)^m (W/L) [ln(1 + exp(x/2))]^2 (1 - exp(-Vds/VT)) exp(R)
   x    = (Vgs - Vth) / (n(T) VT)
   Vth  = Vth0 - kappa (T - T0) - kappa2 (T - T0)^2 + k1 (sqrt(phi + Vsb) - sqrt(phi)) - k2 Vsb + k3 (T - T0) Vsb - eta (Vds - 50 mV)
   n(T) = n0 + n1 (T - T0)

with T0 = 298.15 K and phi = 0.8 V. Vth0, kappa, kappa2 and the body terms are fitted to the constant-current thresholds by linear least squares. The thresholds bend with temperature: for the 0.55/0.13 um NMOS at ss, a line through the thresholds from -40 C to 70 C misses the one at 125 C by 7.4 mV, which moves the off current by about 17 %, while a quadratic through the same points misses it by 0.11 mV. I_o, m, eta, n0 and n1 are then fitted to the subthreshold currents, weighted by the share of the drain current that the channel carries. R is a correction of degree 4 in Vgs, Vds and Vsb, with each bias product multiplied by the temperature functions 1, u, u^2 and max(u - uk, 0)^3, where u = 4 (T0/T - 1) and uk is its value at the knot, 35 C for NMOS and 45 C for PMOS. It is fitted by linear least squares on the usable sweep points. The cubic acts only below the knot, where it takes the bend of the cold end, so that the hot end extrapolates as a quadratic in u. The form and its knots were chosen by the leave-top-out run (see Leave-top-out run). The model file records the knot of each geometry under ``channel_knot_c``, and that of each table under ``knot_c``. A point is usable where it lies below threshold, where Vgs + Vsb is at least 0, where the drain stays within 1.8 V of the bulk, and where the channel carries at least three times the gate and junction currents of the source terminal.

The correction is evaluated only on its data. For each (Vds, Vsb) line of the sweep grid at each fitted temperature, the usable points span an interval of Vgs. A line without a usable point takes the interval of the nearest line that has one. The interval at any bias and temperature is interpolated linearly between lines and temperatures, and Vgs is held inside it before R is evaluated, with Vds and Vsb held inside the swept box. Below -40 C, the lowest fitted temperature, R is evaluated at -40 C. Above 125 C it follows its quadratic in u. The first ss fit, without this hold, put the correction of the 0.55/0.13 um NMOS at a factor of 2.5e25 at -40 C, Vgs -0.35 V and Vsb 1.65 V, where no point was usable. The model file records each interval under ``usable_vgs``.

The gate, edge, bare-junction and band-to-band terms are tables in voltage at 50 mV nodes. At each node ln I is a function of u: cubic for the gate and edge terms, the temperature functions of R with the knot at 25 C for the bare junction, and linear for band-to-band tunnelling, which the junction hides at the hot end. A bare-junction sweep point more than a factor of 1.2 from the geometric mean of its two voltage neighbours is a glitch of ngspice's DC sweep and is left out of the fit of the junction and tunnelling terms. A deep glitch also puts its inner neighbours off their own means, and they are left out with it. The 0.15 V point of the 1/0.13 um PMOS at ff and 10 C reads 3.41e-17 A between 6.46e-16 A and 1.2e-15 A, and it alone put the cubic of that node 60 times high at 125 C in a fit without the 100 C and 125 C sweeps. Between nodes the current is log-linear in voltage, and above the last node, 1.8 V, it goes on along the last interval. Below -40 C a table is evaluated at -40 C. Holding the tables at 1.8 V as well was tried, and it put the drain current at sweep points with 2.15 V from drain to gate (the subthreshold sweep at Vgs -0.35 V, Vds 1.8 V) 21 times below ngspice, where band-to-band tunnelling carries it. No cell biases a device beyond 1.65 V. The gate-on current is split equally between the two diffusions, the edge current flows between the gate and each diffusion below it, the bare junction is split by the drain share described below, and tunnelling counts where the gate sits below the diffusion.

Every parameter is fitted per geometry, so the 130 nm and 260 nm devices do not share a threshold or a DIBL value. The model file records, per geometry and term, the largest and the rms error against the term's own sweep, and under ``drain`` how the drain current of every subthreshold sweep point, usable or not, compares with ngspice: the largest factor where both have the same sign, the number of points beyond a factor of 10 or of the opposite sign, and the largest measured current of opposite sign. ``make fit`` ends with ``jigstack residuals``, which lists every geometry and term over the 1.5 % budget, and every geometry with a drain current beyond a factor of 10, in ``reports/term_residual.md``.

Junction split
~~~~~~~~~~~~~~

The bare-junction table holds the reverse current of both diffusions together. The drain takes its measured share of it and the source takes the rest, each at its own reverse voltage. The share is read in the bare-junction sweep from PSP's junction current of each diffusion (the operating-point values ``ijd`` and ``ijs``), as ijd / (ijd + ijs), at every fitted temperature and at every term voltage from 50 mV to 1.8 V. The model file records the grid under ``drain_share``. It is interpolated bilinearly and held at the ends of both axes, so above 125 C the share of 125 C is used. The band-to-band table is fitted to the bulk current of the drain sweep less the drain's share of the bare junction at the same voltage, and the same table serves the source.

The kit's junction model divides a diffusion's current into a bottom part by area, an isolation-edge part by perimeter and a gate-edge part by the gate width that the diffusion borders. A device with one gate has equal diffusions, and its share is 1/2. With two or more gates, the drain diffusions border as much gate width as the source diffusions but have less area, and the share moves with temperature and voltage as the parts change weight. In the run of ``make fit`` that wrote the committed model files, ``reports/term_residual.md`` gave the following shares, each as its least and greatest value over the term voltages and the three processes:

.. list-table::
   :header-rows: 1

   * - geometry
     - ad / (ad + as)
     - share at -40 C
     - share at 25 C
     - share at 125 C
   * - every device with ng=1
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - 1.48/0.13 um NMOS, ng=2
     - 0.3585
     - 0.4890 to 0.4934
     - 0.4646 to 0.4798
     - 0.3603 to 0.4388
   * - 5.92/0.13 um NMOS, ng=8
     - 0.4551
     - 0.4972 to 0.4983
     - 0.4907 to 0.4948
     - 0.4558 to 0.4832
   * - 2.24/0.13 um PMOS, ng=2
     - 0.3585
     - 0.4641 to 0.4785
     - 0.4996 to 0.4998
     - 0.4999 to 0.5000
   * - 8.96/0.13 um PMOS, ng=8
     - 0.4551
     - 0.4905 to 0.4944
     - 0.4999
     - 0.5000

The NMOS share falls toward the area share as the temperature rises and is lowest at the lowest voltage. The PMOS share stays within 0.0005 of 1/2 from 25 C up. A split by area put the drain diode of the 2.24/0.13 um PMOS of ``sg13g2_nor2_2`` 28.5 % below a single-device run at ss, 1.08 V and 125 C, and the measured share puts it 0.27 % below (see Device playback). ``tests/test_junction.py`` plays back every state of that cell at that point and holds each diode term of 1 fA or more within 5 % of PSP's junction current of the device run alone.

Sweeps
------

Each of the nine distinct device geometries (type, w, l, ng) of the characterised cells (``sg13g2_inv_8``, ``sg13g2_nand3_1``, ``sg13g2_nor2_2``, ``sg13g2_xor2_1``, ``sg13g2_a21oi_1``, ``sg13g2_mux2_1``, ``sg13g2_nand2_1`` and ``sg13g2_buf_1``) is swept at the fitted temperatures -40, -15, 10, 25, 55, 70, 100 and 125 C, together with 260 nm versions of the 0.74 um NMOS and 1.12 um PMOS for length scaling, eleven geometries in all. ``sg13g2_mux2_1`` adds no geometry of its own. The sweeps and the fit are repeated for each of the kit's tt, ss and ff MOS corners (``mos_tt``, ``mos_ss`` and ``mos_ff``), and each process has its own model file. One deck per geometry and temperature holds five analyses.

.. list-table::
   :header-rows: 1

   * - analysis
     - gate
     - drain
     - source to bulk
     - reads
   * - subthreshold
     - -0.35 to 0.6 V in 50 mV steps
     - 14 values from 10 mV to 1.8 V
     - 11 values from 0 to 1.65 V
     - drain and source currents
   * - threshold
     - constant current of 100 nA per square
     - 50 mV
     - 11 values from 0 to 1.65 V
     - gate voltage
   * - gate on
     - 0 to 1.8 V
     - tied to source and bulk
     - 0
     - gate current
   * - edge and junction
     - 0
     - 0 to 1.8 V
     - 0
     - gate and bulk currents
   * - bare junction
     - tied to both diffusions
     - 0 to 1.8 V against the bulk
     - 0
     - bulk current, and PSP's junction current of each diffusion

PMOS devices are swept with every voltage and current negated, so that both types are fitted in the NMOS frame. An analysis that follows a gmin or source stepping in the same run reads extra gate current into the bulk, so the subthreshold grid reads no gate current and each later analysis starts after ``reset``.

The sweep decks keep ``abstol`` at 1e-18 A, although the direct, flat and stack decks run at 1e-15 A. In ``jigstack sweep-tolerance --process tt --process ss --process ff``, which writes ``reports/sweep_tolerance.md``, an ``abstol`` of 1e-16 A moved 3161 of the 1684848 swept currents by more than 0.1 % against 1e-18 A, the largest by 1.86e+06 % (``diode_15`` of the 1.12/0.26 um PMOS at -40 C, ss). Even in the 99 decks that stepped at neither setting, 570 currents moved by more than 0.1 %. Of the 264 decks, 165 reached their operating points only by gmin stepping, source stepping or a transient operating point at 1e-18 A, and 30 at 1e-16 A. The sweeps therefore still step at either setting, and the ``reset`` lines stay.

Ngspice runs
------------

Every deck is a template in ``jigstack/decks/`` with a title line. The pool renders it, runs ``ngspice -b`` in the worker's own run folder with the kit's ``.spiceinit`` beside it, and reads lines of the form ``name = value``. A run fails when ngspice exits non-zero, prints an error, or does not print every expected figure exactly once as a finite number. A direct, flat or stack run also fails when its notes show gmin stepping, source stepping or a transient operating point, because such a point is no reference (finding W3 of the design review).

Each run is pinned to one processor with ``taskset``, and every deck's control block starts with ``set num_threads=1``. Ngspice otherwise runs the compiled PSP models on two OpenMP threads, whatever ``OMP_NUM_THREADS`` says, and two threads then share the one processor. The pool refuses a deck whose control block does not start with that line before any run begins, and ``tests/test_decks.py`` renders one deck from every template and holds each to it. The sweep deck of the 0.74/0.13 um NMOS at ss and -40 C took 2.02 s of CPU with the line and 3.60 s without it, and its 6404 figures were equal to the last digit. The three model files refitted from sweeps with the line (``make models`` on commit ``3b93fa3``) equal the committed ones within 1e-6, and the nine views written from them equal the committed samples byte for byte.

The direct, flat and stack decks set ``.option abstol=1e-15 vntol=1e-9 itl1=2000`` and a ``.nodeset`` of every node that has a switch-level value at that level. These nodes are the outputs and every internal stage output (``sb`` and ``net6`` of ``sg13g2_mux2_1``, for example), as the switch-level pass of the state solver finds them, and a node inside a cell is named through its instance (``xcell.net6``). A stack deck has every gate off, so it has no such node. At ngspice's default ``abstol`` of 1 pA the internal nodes of the kit's PSP subcircuits settle anywhere inside the tolerance at leakage currents, so a current depends on the solver's history (finding W1). At 1e-18 A some cold operating points were reached only by stepping (finding W4), and a nodeset of the outputs alone still let ``sg13g2_mux2_1`` step at ``fast_1p32V_150C`` (finding P1). The sweep decks keep ``abstol=1e-18``, for the reason given under Sweeps.

The decks ran at ``abstol=1e-16`` before. At that setting, state ``A0&!A1&S`` of ``sg13g2_mux2_1`` at ss, 1.35 V and 150 C reached its operating point only by source stepping, and in a probe run outside CI it still did so with every internal node set to its own converged solution. At 1e-15 A the same deck converges directly, at 5120.02 pW against 5120.08 pW from the stepped run at 1e-16 A. In a probe run outside CI of 1760 direct runs, the eight cells at 44 points, every run converged directly at 1e-15 A, and every power was within 5.8e-4 of its value at 1e-16 A. At the highest supply of 1.65 V, a current of 1e-15 A is 1.65e-15 W, a thousandth of the 1 pW floor of the state limit. A run that still steps at 1e-15 A is refused, and no other setting is tried in its place.

``tests/test_direct_runs.py`` holds the setting. Three cold states that stepped at 1e-18 A, the mux state above and every state of ``sg13g2_mux2_1`` at tt, 1.2 V and -40 C must converge directly, and the first of the cold states must still step and be refused at 1e-18 A. In ``test_a_tighter_second_run_agrees_within_1e_4`` the three cold states and the mux state are run again at ``.option abstol=1e-15 reltol=1e-6 vntol=1e-12 itl1=2000`` and must agree in power within 1e-4. Every second run converged directly. The largest difference was 4.8e-5, for ``A1&!A2&!B1&Y`` of ``sg13g2_a21oi_1`` at tt, 1.5 V and -40 C (81.5482 pW against 81.5521 pW), and the mux state differed by 1.2e-5. Ngspice prints each power to six significant digits.

``make convergence`` runs every state of the eight characterised cells directly at the nine locked corners and at 175 C at the supply of each process's 150 C corner, 480 runs. It fails when a run steps without a pending row ``release:direct-run:CELL/STATE/POINT``, or when a listed state converges. In the run that wrote ``reports/convergence.md``, no run stepped.

Pool runs print their progress to standard error, with the stage, its decks, cached decks, decks run and failed decks (``sweeps ss: 88 decks, 12 cached, 76 run, 0 failed``), as under Command line.

A run that fails is run once more when its output names a convergence failure (``singular matrix``, ``timestep too small``, ``iteration limit`` or ``no convergence``, in upper or lower case). The second run takes the same deck with ``.options gminsteps=20`` after the title line. Ngspice 45 reads the default count of 1 as dynamic gmin stepping and a larger count as the fixed SPICE3 gmin ladder, so the second run tries another homotopy rather than the same one again. It runs in the same run folder and is checked as the first run is, so a direct, flat or stack run whose second run steps is still refused. The first log is kept as ``run.first.log`` in the run folder until the worker's next job. A second run that passes is cached under the key of the deck as written, and it leaves no mark in the cache record or the progress line. A run that fails both times is reported as failed after a retry with ``.options gminsteps=20``, with its second deck and log in ``build/failed/KEY.sp`` and ``build/failed/KEY.log`` and its first log in ``build/failed/KEY.first.log``.

Reproducible refit
------------------

``make models`` refits every model file and fails when any parameter differs from the committed one by more than one part in a million. The refit must give that on any x86-64 machine, whatever OpenBLAS kernel or numpy dispatch it runs. The first ss and ff fits did not: on an AVX2 machine their correction coefficients and ``m`` moved by up to 5.2e-5 against the AVX-512 machine that wrote the files. The fit is therefore built so that no parameter depends on the order of summation.

.. list-table::
   :header-rows: 1

   * - part
     - how it is fitted
   * - threshold
     - linear least squares by Householder QR on columns scaled to unit norm
   * - core (I_o, m, eta, n0, n1)
     - Levenberg-Marquardt with the analytic Jacobian, from a fixed start and a fixed scaling, then Gauss-Newton steps until the steps stop shrinking at the rounding floor, at most 20 steps
   * - correction R
     - products of Legendre polynomials of the biases scaled to [-1, 1] over the swept box and of the temperature functions of u, solved by QR
   * - tables
     - ordinary least squares of ln I at each node on 1, u, u^2 and u^3 (gate and edge terms) or on 1, u, u^2 and max(u - u25, 0)^3 (bare junction)
   * - drain share
     - the ratio of the two junction currents at each grid point, with no solve

The Gauss-Newton polish ends at the first step that is at least half the step before it and moves no parameter by more than its rounding floor. The floor of a parameter is how far one rounding of every residual, each by 2.2e-16 of the sum of its two log currents in magnitude and each in the worst direction, moves that parameter through the pseudo-inverse of the scaled Jacobian. Below it the last bits of the kernel set the step, and the iteration only swaps between neighbouring points. Steps that still shrink by more than half after 20 steps, or that stop shrinking above their floor, fail the fit. The fixed bound of 1e-13 that came before failed the ss fit of the 0.74/0.26 um NMOS under the Sandybridge and Prescott kernels, where the steps swapped between two points 2.01e-13 apart.

A parameter that the data leave undetermined is removed from the model, not tolerated by the check. Its standard error is computed from the fit's own residual, floored at one part in a million of the current (1 uV for the threshold), and a parameter that is not at least three standard errors is removed, the weakest first, until every one left is. ``kappa`` and ``Vth0`` of the threshold, and ``I_o`` and ``n0`` of the core, are never removed. The model file lists every removed parameter under ``removed``, and ``make models`` refits with that list, so that a removal cannot flip between machines. numpy and scipy are pinned to exact versions in ``pyproject.toml``, because a new wheel brings its own OpenBLAS and its own vectorised ``exp`` and ``log``. The Makefile sets one OpenMP and OpenBLAS thread for its Python steps. With the threads free, the fit of one process took 138.5 CPU seconds against 12.1 s.

``tests/test_refit.py`` refits three geometries per process (the 0.74/0.13 um NMOS and the 1.12/0.13 um PMOS of ``sg13g2_nand3_1``, and the 1.48/0.13 um NMOS with ng=2 of ``sg13g2_nor2_2``, whose drain share varies most) from sweep records committed in ``tests/cases/fit`` and compares every parameter and residual with the committed model files within one part in a million. It runs the refit in a subprocess under each OpenBLAS core type that the processor executes (Haswell, Zen, Sandybridge and Prescott, and SkylakeX where the processor has AVX-512), with numpy's AVX2 dispatch turned off (and its AVX-512 dispatch where present), and in the test process from records moved by one part in 1e12 in a fixed pattern. A move of one part in 1e4 must show as a difference.

``make refit-kernels`` (``jigstack refit-kernels``, a step of ``make test`` after ``make models``) refits every geometry of each process under the same settings, from the sweeps that ``make models`` left in the cache, and compares each refit with its committed model file as ``check-model`` does. The settings follow the flags line of ``/proc/cpuinfo`` and are listed once, in ``jigstack/kernels.py``. Each refit of one process under one setting runs in its own Python process, ``JOBS`` of them at once. Before it fits, each reads its setting back from the loaded libraries, the core name from numpy's and scipy's OpenBLAS and the dispatch targets from numpy, because numpy 2.4 turns off only its dispatch targets, such as ``X86_V3`` and ``X86_V4``, and ignores a feature name such as ``AVX512F`` without a message. With the pinned wheels OpenBLAS runs its Haswell kernels for ``Zen``, so that setting repeats ``Haswell``, and names its Prescott kernels ``Katmai``. The run fails when a refit differs from its file, when a setting cannot be read back, and when ``/proc/cpuinfo`` has no flags line, and it names the process and setting of every failed refit.

Pinned to two processors, the target adds 2 min 28 s to ``make test``, with 278 s of user CPU for its 21 refits from a full cache. That run was ``taskset -c 0,1 make refit-kernels JOBS=2`` on the eight-processor AVX-512 machine of this change, whose other processors ran other work at the time. In the fresh-clone run of ``.ci/run`` on commit ``94a3303`` on all eight processors of that machine, it took 47 s. The unit tests of the polish and of the target, ``tests/test_polish.py`` and ``tests/test_kernels.py``, took 1 s and 7 s on the same two processors.

Leave-top-out run
-----------------

``make leave-top-out`` (``jigstack leave-top-out``, a step of ``make test``) fits every geometry of each process again without its 100 C and 125 C sweeps, from the sweeps that ``make models`` left in the cache, and predicts every state of the written cells from that reduced fit at both temperatures and at both playback supplies of the process, 160 states a process. Each is set against a direct ngspice run under the state limit. Each term of the reduced fit is also set against its own sweep at both temperatures, against the 1.5 % term budget. A table node that the full fit resolves and the reduced fit does not is listed with the full fit's value at 125 C against its sweep. The run writes ``reports/leave_top_out.md`` and fails on a state that misses, has no solution or whose direct run stepped, unless a pending row ``release:leave-top-out-PROCESS`` lists that process, and it fails on such a row when nothing at its process misses. The 150 C and 175 C playback points play no part in it.

The temperature forms were chosen by this run. With the forms of the previous release (a linear threshold in temperature, and a correction and tables cubic in u), the reduced fit missed 70 of the 160 states at ss (``sg13g2_nand3_1`` ``A&B&!C`` at 1.08 V and 125 C, -18.3 %), and at ff the solver found no solution for ``sg13g2_xor2_1`` ``A&B`` at 125 C, where a glitch of the bare-junction sweep had put one node of the 1/0.13 um PMOS table 60 times high. The quadratic threshold, the cold-side cubic of the correction and of the bare-junction tables, and the glitch filter answer these. The knot of the correction was then chosen from these runs, each on the committed sweeps, first one knot for both device types:

.. list-table::
   :header-rows: 1

   * - knot of the correction
     - tt misses
     - ss misses
     - ff misses
     - worst state
   * - 25 C
     - 15
     - 1
     - 0
     - ``sg13g2_nand2_1`` ``A*B``, tt 1.5 V 125 C, -5.47 %
   * - 30 C
     - 0
     - 5
     - 2
     - ``sg13g2_nand3_1`` ``A&B&!C``, ss 1.08 V 125 C, -5.31 %
   * - 32 C
     - 0
     - 0
     - 2
     - ``sg13g2_inv_8`` ``A&!Y``, ff 1.65 V 125 C, -5.26 %
   * - 35 C
     - 0
     - 0
     - 2
     - ``sg13g2_inv_8`` ``A&!Y``, ff 1.65 V 125 C, -5.34 %
   * - 37 C
     - 0
     - 0
     - 2
     - ``sg13g2_inv_8`` ``A&!Y``, ff 1.65 V 125 C, -5.40 %
   * - 40 C
     - 0
     - 4
     - 0
     - ``sg13g2_a21oi_1`` ``!A1&A2&!B1&Y``, ss 1.35 V 125 C, -5.65 %
   * - 45 C
     - 0
     - 12
     - 0
     - ``sg13g2_a21oi_1`` ``!A1&A2&!B1&Y``, ss 1.35 V 125 C, -6.13 %

No single knot passes at the three processes together. The states that miss at ss run their leakage through NMOS stacks, and those at tt and ff through off PMOS devices, so the knot was set per device type. With the NMOS knot at 35 C, in the middle of the knots at which ss passes, PMOS knots of 40, 45, 50 and 55 C all passed at tt, ss and ff, and 45 C was taken. The whole range was then fitted with that form. In the run that wrote ``reports/leave_top_out.md`` (``make leave-top-out`` on the committed model files), every state was within its limit, and the worst per process over both supplies and both temperatures was -2.96 % at tt (``sg13g2_inv_8`` ``A&!Y``, 1.2 V, 125 C), -3.92 % at ss (``sg13g2_nor2_2`` ``!A&!B``, 1.35 V, 125 C) and -2.63 % at ff (``sg13g2_a21oi_1`` ``A1&A2&!B1&!Y``, 1.32 V, 125 C). At 125 C the largest term errors of the reduced fit against their own sweeps were 7.4 % (gate on), 2.2 % (edge), 23.3 % (bare junction), 53.8 % (bulk) and 77.6 % (channel), each the worst grid point of one geometry, and every geometry is over the 1.5 % budget in the bulk and channel terms (``release:term-residual``). The terms miss their budget by far more than the states miss their limit, because a term's worst grid point lies where that term carries little of any state's current. The reduced fit resolved every table node that the full fit resolves, so no node had to be checked apart.

Cell states
-----------

The states of a cell are the kit's ``when`` strings, each matched to exactly one input vector through the cell's ``function``. For each vector, the supply and the inputs are fixed, every other node is solved by Kirchhoff's current law with all terminal currents of every device (channel, gate, edge, junction and tunnelling), on devices included, and the state's leakage is the power delivered by the supply and the inputs together. The solver is a damped Newton iteration, started from the switch-level levels, with a limit of 200 iterations. Its Jacobian comes from central differences of 100 nV. A node between two off devices whose other ends sit at the same rail settles exactly on the kink of its junction currents at zero bias, and a one-sided probe across that kink sent Newton back and forth by 40 nV for ever (``sg13g2_mux2_1`` net5 at ss, 1.08 V and 150 C with the threshold's temperature term negated, which the ``kappa_sign`` fault plants). ``cell_leakage_power`` is the mean over all states, each equally likely. The playback report lists, per state, the fewest off devices in series between each output and the rail opposite its level (the stack depth), from the switch levels alone.

Every state of every cell that a command asks of one process is solved in one batch, at every point asked of that cell. Each row of the batch is one state at one point. The rows of one cell that fix the same nodes form a group, which keeps its own node equations and its own linear solve. Every fitted device model of the batch is evaluated once per iteration in one call, on the probe columns of every row that has not converged, each row at its own temperature. Each device is probed only at its own free nodes. The residual and the Jacobian of every row are summed in one pass, device by device in netlist order within each row, and the rows with the same number of free nodes are solved together, each matrix by its own LU factorisation. A row takes the steps that the state would take alone, with each step capped at 50 mV and every node clipped to between -0.1 and 1.1 times the row's supply, and a row that has converged is frozen. A row that reaches the iteration limit, whose node equations are singular, or whose node currents are not finite fails with a message that names the cell, the state and the point (``sg13g2_nand3_1 !A&!B&!C at tt 1.2 V 85 C: node currents not finite at iteration 1``), and the other rows keep their values. The playback and the leave-top-out run record no prediction for such a state, and ``views`` and ``make kit-median`` stop on it. ``view`` and ``rescale`` leave its cell out and name the cell, each unsolved state, the point and the solver's message on stderr and in a comment of the written library, the comment in which ``rescale`` names every other cell it leaves out. They fail when no chosen cell is left.

``leakage.predict_all`` groups its requests by process, solves each process as one batch, in a worker process of its own when more than one job is allowed, and returns the results in the order of the requests. ``view`` and ``rescale`` solve their one point through ``leakage.predict_cells`` in the same way. ``tests/single_state.py`` still solves a single state, for the device playback and the tests. ``tests/test_batch.py`` holds the batched solver to it within 1e-6 in power and 1 uV in every node voltage, with the same iteration count, for every state of ``sg13g2_nand3_1``, ``sg13g2_nor2_2``, ``sg13g2_xor2_1``, ``sg13g2_a21oi_1``, ``sg13g2_mux2_1``, ``sg13g2_inv_8`` and ``sg13g2_buf_1`` at tt, 1.2 V and 25 C, at ss, 1.08 V and 125 C and at ff, 1.65 V and -40 C. The same tests require every result of a batch to be bit for bit the same with its rows shuffled or reversed, with its cells shuffled, and for a cell alone and in a batch of every cell, so that no view or report depends on the number of jobs or on the cells asked for together. They also count one bank call per iteration over every cell, covering every model of the rows still running, and check that a row forced past its iteration count, or a garbled case, fails alone while every other row keeps its bits.

A bank (``device.Bank``) evaluates the fitted devices of a batch side by side, each probe naming its device and its temperature. Devices whose term tables and grids share their axes go into one bank, which in the written cells holds every device of a process. What depends on a device and a temperature alone is computed once, at the batch's temperatures, when the batch starts. This covers the threshold at zero body bias and its body slope, the thermal voltage and the current prefactor, the temperature functions of the channel correction, ln I and its slope at every node of each term table, and the temperature ends of the usable gate interval and the drain share. The four term tables are interpolated in one pass, and so are the usable intervals and the drain shares of all devices. The channel correction multiplies the bias polynomial products of a device's probes with that device's coefficient block in one matrix product, as the device's own evaluation does. A bank call of more than 2048 probes is taken in parts of whole devices, and a device is never split between parts, because OpenBLAS forms the product of a lone probe with another kernel and gives other last bits. Every probe otherwise takes the floating-point steps of ``Device.currents`` in the same order, so that no result depends on the batch, the order of its rows or the devices that share a bank. ``Device.currents`` itself, which the single-state solver and the device playback call, cuts a broadcast temperature down to its distinct values, and its term tables compute their node values once for each distinct temperature.

``tests/test_evaluation.py`` holds a bank to each device's own evaluation bit for bit at tt, ss and ff, on random biases at six temperatures from -55 C to 175 C, with the probes in device order taken in parts and in any order taken whole. It also holds ``Device.currents`` to the fit's column matrix and a node-by-node evaluation of the tables within 1e-12 relative in the channel current and in each table, with fixed seeds on random biases and temperatures inside and beyond the fitted range, where the correction is frozen at threshold, held to its usable interval and held at its lowest temperature. ``tests/test_prediction_bits.py`` solves every state of the written cells at five points of tt, five of ss and four of ff, from -60 C to 175 C and including ``sg13g2_nand3_1`` ``!A&!B&!C`` at ss, 1.65 V and -40 C, which fails, once in one batch per process and once point by point. It requires the power, the supply and input power, every node voltage, the iteration count and any failure message to equal, bit for bit, those in ``tests/cases/evaluation/states.txt``, which ``tests/cases/evaluation/make_states.py`` wrote from the solver as it stood before the bank was built. At two points of tt it also requires them with every device in a bank of its own.

Prediction speed
----------------

``make bench`` times the prediction against direct ngspice runs of the same states, and is not part of ``make test``. All its parts run in one process with one worker, and its ngspice runs are made in a fresh temporary folder under ``build``, so that no result comes from the cache. It writes ``reports/speed_bench.md`` with the command, the CPU model from ``/proc/cpuinfo``, the processors given to the run and the figures below, each as CPU ms per state and point. The parts that run in the bench's own process are timed on that process's CPU clock, and the ngspice runs by the user and system time of the reaped processes, because the 10 ms ticks of the latter are coarser than the writing of a view.

.. list-table::
   :header-rows: 1

   * - part
     - what is timed
   * - kit and model file read
     - a fresh read of the kit's netlist, LEF and typical library, the states of every written cell and the tt model file
   * - prediction at one point
     - ``leakage.predict_cells`` as ``view`` calls it, every state of the written cells at tt, 1.2 V and 85 C in one batch, from the kit and the model file in memory to the last state, repeated 25 times
   * - view written
     - the view of those predictions, built and written to a file
   * - prediction at 20 points
     - every state at 20 points of tt, at 1.2 V and 1.5 V and at -40, -15, 10, 25, 50, 75, 100, 125, 150 and 175 C, in one batch
   * - ngspice at one point and at 20 points
     - the direct runs of the same states and points, one deck a state, as the reaped ngspice processes' user and system time

The goal is a prediction at one point that takes a hundredth of the CPU time of the direct run of the same state. Reading the kit and writing the view are reported beside it and are not part of the goal. A stepped run or an unsolved state still counts, and the report gives their numbers. A CPU time that is zero or not finite, unequal counts of predicted states and runs, a CPU description without a model name, or a pool that ran fewer decks than it was given stops the bench with an error and no report.

``taskset -c 7 make bench``, pinned to one processor of the build machine (an Intel Xeon at 2.0 GHz with AVX-512), was run on commit ``4371b17`` and wrote ``reports/speed_bench.md``. The machine ran no other work at the time.

.. list-table::
   :header-rows: 1

   * - part
     - CPU ms per state and point
     - ngspice over this
   * - kit and model file read
     - 11.806
     - 15.8
   * - prediction at one point
     - 2.849
     - 65.5
   * - view written
     - 0.475
     - 393.5
   * - prediction at 20 points
     - 1.532
     - 159.2
   * - ngspice at one point
     - 186.75
     -
   * - ngspice at 20 points
     - 243.79
     -

The goal is not met, and ``release:speed-goal`` stands in the pending list. The prediction at one point took 11.65 ms a state in the bench run on commit ``5aa277d``, when each device model was still evaluated by a call of its own, and 2.75 to 2.95 ms in four runs since the batch evaluates every device in one bank call per iteration. The ratio moves mostly with the ngspice figure, which is the mean of only 40 decks. On the same solver it was 283.5 ms in a run on commit ``0f6d51e`` (a ratio of 99.5, with five repeats of the prediction), 281.3 ms on commit ``df67d05`` (102.3) and 186.75 ms in the run above, while the mean over the 800 decks at 20 points stayed between 243 and 266 ms. Against that mean the one-point prediction stands at about 85.

At one point the batch makes 21 bank calls, one for each of the 20 iterations of the slowest row and one at the solution, on at most 1084 probes. About two thirds of the prediction goes to the bank, a seventh to the Newton steps and a tenth to building the batch, in a profile of the one-point prediction outside the bench. At 20 points the bank is no faster than the per-model evaluation of commit ``4e61e9d``, which took 1.69 to 2.14 ms a state in the same profile against 1.92 to 2.28 ms.

The bench also runs every state of ``sg13g2_mux2_1`` at tt, 1.2 V and 85 C in one ngspice process, with the inputs and nodesets as parameters that ``alterparam`` and ``reset`` change before each ``op``, and compares each state with a deck of its own. This is a measurement and not a product path. In the run above, the shared process took 44.3 CPU ms for each state after the first, against 0.31 s for the first state's own deck, and the figure has ranged from 30 to 64 ms in other runs. Every state's power agreed within 1e-4, and six of the eight states agreed within 1e-4 of the supply in every node. In ``A0&A1&!S`` and ``A0&A1&S`` the internal node between two off PMOS devices (``net5`` and ``net4``) settled 0.42 mV from its own deck, 3.5e-4 of the supply, because a nodeset cannot be taken back, so a node without a switch level starts at the half-supply nodeset of the shared deck instead of being left free. The same measurement on ``sg13g2_nand3_1``, run outside the bench, gave 45.7 ms a state after the first and every state within 1e-4 in power and in every node. A shared deck stays out of the playback until every state of a cell lands on its own deck's operating point (``release:shared-decks``).

Leakage views
-------------

Each view takes its units and thresholds from the kit's ``typ_1p20V_25C`` header, and ``nom_*``, ``operating_conditions`` and ``default_operating_conditions`` from its corner. ``voltage_map``, ``pg_pin`` and every ``related_pg_pin`` name the supply ports of the kit's SPICE subcircuits. The library's ``comment`` names the process, supply and temperature, and a temperature outside the fitted range of -40 C to 125 C is stated there as an extrapolation. A cell has its LEF area, its pins with direction and function, one ``leakage_power`` group per kit ``when`` and ``cell_leakage_power``. This release writes no timing arcs and no pin capacitance. A cell that ``signoff/pending`` leaves out by a row ``jigstack:liberty:CELL/*/present`` is written to no view.

Liberty reader and writer
-------------------------

The reader builds a tree of groups, simple attributes, complex attributes and ``define`` statements in file order, and keeps every value as the text written in the file, so that ``0_1k`` and ``1.20`` survive unchanged. Two libraries are equal when their trees are, and ``parse(write(parse(text)))`` equals ``parse(text)`` for every Liberty file of the kit (stdcell, I/O and SRAM) and every written view. The leading comment is kept as data. Every other comment is kept as its text with the statement that follows it, or with the statement that holds it. Comments before a group's closing brace stay with the group, and comments after the library with the library. Comments are not data, and ``liberty.comments`` lists them with the path of their statement, so that the round trip compares them too. A byte that is not UTF-8 is read as a surrogate and written back as the same byte by ``liberty.write_file``.

Each statement that is read keeps its own text, together with the blanks and comments before it, and a group keeps the text of its header and of its closing brace. The writer prints that text for every statement whose name, value or arguments and comments are as they were read, line breaks and continuation lines included. A statement whose value or arguments changed keeps the blanks and comments before it, and only the statement itself is written anew. A new statement, or one whose comments changed, is written with two blanks of indentation for each level of groups, its comments on lines of their own before it, and the rows of a ``values`` table one to a line. A one-attribute edit therefore changes one line, and a subset only removes lines. A merge writes each merged cell's leakage groups, and the ``pg_pin`` groups and ``voltage_map`` entries that it adds, as new statements. ``liberty.new_text`` makes a tree or a part of it new, so that it is written with the fixed indentation.

In the round-trip tests of ``tests/test_liberty.py``, a parse and write of each of the 97 Liberty files of the kit (6 stdcell, 7 I/O and 84 SRAM files) gave its text back byte for byte, and the tests fail on a file whose text changes.

The writer departs from the text that was read only where a tool would read it otherwise. A statement that holds a ``//`` comment is written anew with the comment as a ``/* */`` comment, and a list that ends in a comma is written without the comma. A statement that was read without its ``;`` is given one when no line end follows it before the next statement or brace, as happens when the statement after it is removed, because the next statement would run on and Yosys refuses even a ``}`` on the same line.

Libraries written by other tools carry constructs beyond the kit's style. The reader takes each construct that OpenSTA 3.1.0 or Yosys 0.69 reads with the same data, and refuses the others with the file and line. The cases are in ``tests/cases/liberty/``.

.. list-table::
   :header-rows: 1

   * - construct
     - OpenSTA
     - Yosys
     - jigstack
   * - simple or complex attribute without ``;`` at the end of its line or before ``}``
     - reads
     - reads, except before a ``}`` on the same line
     - reads, and writes a ``;`` before a ``}`` on the same line
   * - ``;`` after a group's ``}``
     - reads
     - reads
     - reads, not data
   * - unquoted value with operators (``next_state : !D ;``)
     - reads
     - reads
     - reads, value kept as written
   * - arithmetic value (``vil : 0.3 * VDD ;``)
     - reads
     - reads
     - reads, value kept as written
   * - ``//`` line comment
     - refuses
     - reads
     - reads, written as a ``/* */`` comment; refuses one that holds ``*/``
   * - Latin-1 byte in a comment or quoted string
     - reads
     - reads
     - reads, byte kept
   * - Latin-1 byte in a name
     - refuses
     - refuses
     - refuses
   * - ``//`` comment after a statement that has no ``;``
     - refuses
     - misreads the next statement
     - refuses
   * - unbalanced parentheses in a value
     - refuses
     - refuses
     - refuses
   * - argument list that ends in ``,`` (``single_area_parameterised (3.0, 5.5, 8.0, ) ;``)
     - refuses
     - reads
     - reads the values before the comma, written without it
   * - empty value between commas, or a lone comma (``(3.0, , 5.5)``, ``( , )``)
     - refuses
     - reads
     - refuses
   * - two simple attributes on one line with no ``;`` between them
     - reads both
     - drops the second
     - refuses

An empty value is refused, although Yosys reads it, because a value left out of a list would shift the values after it. The last construct is refused because the two tools disagree on its data. When a statement is written anew, a comment or line continuation inside its unquoted value is written as one blank, and the comment goes before the statement. A comment between ``library (...)`` and ``{`` stays on that line, because on a line of its own above the library it would be read back as part of the leading comment.

Liberty editor
--------------

Each editing operation is a ``jigstack`` subcommand that reads and writes Liberty files, and a function of the package (``liberty.subset``, ``liberty.merge``, ``liberty.edit``, ``edit.leakage_view`` and ``edit.rescale``). A subcommand that fails prints the reason with the file and line, writes nothing and exits with status 1.

.. list-table::
   :header-rows: 1

   * - subcommand
     - keeps
     - replaces or adds
     - refuses
   * - ``subset IN --cells A,B -o OUT``
     - the named cells in file order, and every library-level attribute and group
     - nothing
     - a cell that ``IN`` lacks, a cell named twice, an empty list
   * - ``merge BASE VIEW -o OUT``
     - every group and attribute of ``BASE`` in place, and its name and leading comment
     - each view cell's ``cell_leakage_power`` and ``leakage_power`` groups, converted to the base's ``leakage_power_unit``; ``pg_pin`` groups, the pins' ``related_power_pin`` and ``related_ground_pin``, and ``voltage_map`` where the base has none
     - a differing ``nom_*`` value, operating condition or ``voltage_map``; a view cell that the base lacks; an unreadable ``leakage_power_unit``; a ``related_pg_pin`` that names no ``pg_pin`` of the merged cell
   * - ``edit IN PATH [VALUE] [--remove] [--add] -o OUT``
     - everything else
     - the simple attribute at ``PATH``, such as ``cell(sg13g2_inv_8)/pin(A)/capacitance``; with ``--add``, a new attribute, which goes before the group's first subgroup
     - a path that names nothing or more than one node, ends in a group or complex attribute, names no attribute without ``--add`` or one that exists with it, or a value that is not a Liberty value or that the value rules below refuse
   * - ``view --process P --vdd V --temp T [--cells ...] -o OUT``
     - not applicable
     - a leakage view named in the kit's pattern, such as ``jigstack_sg13g2_typ_1p35V_85C``
     - a point beyond the playback's reach, a cell that the model does not cover or that ``signoff/pending`` leaves out
   * - ``rescale BASE --vdd V --temp T [--process P] [--cells ...] -o OUT``
     - the base's cells, pins, functions, areas, footprints, wire loads and templates
     - the view's library name, ``comment``, ``nom_*``, operating conditions, ``voltage_map`` and leakage
     - as ``view``, and a cell that the base lacks

A merge joins data of one corner. ``nom_*`` values, the attributes of the default ``operating_conditions`` group and the ``voltage_map`` entries are compared as numbers, so ``1.20`` equals ``1.2``, and a refusal names the attribute and both values in the order of the command line. Leakage values are converted exactly in decimal arithmetic, so 37.9 in a 1 pW view is written 0.0379 in a 1 nW base, and a value in the same unit keeps its text.

An edit sets only an attribute that the group has, and adds one only when ``--add`` is given, so that a misspelt name such as ``pin(A)/capacitanse`` is refused, with the path named, rather than added as an attribute that no tool reads. ``--add`` goes with a value and not with ``--remove``.

An edit keeps the kind of the value that it replaces. A value is a number such as ``-1.5e-3`` or ``.9``, a quoted string, or a bare word, which is any other unquoted value, an expression such as ``!A`` included. A value of another kind than the old one is refused, and the message names both kinds and the old value. An unquoted number followed by letters, such as ``0.0042pf``, ``1.2V`` or ``3ns``, is refused whatever the old value, because a library gives its units once in its unit attributes. An attribute named ``area`` or ``capacitance``, or whose name ends in ``_area``, ``_capacitance`` or ``_pin_cap``, takes only a number that is not negative, so ``-0`` is taken and ``-1e-9`` is refused. A value that reads as a number that is not finite is refused in any spelling, such as ``1e999``, ``1.8e308``, ``inf``, ``-inf``, ``nan`` or ``Infinity``, and in quotes too, and the message names the value. ``1.7976931348623157e308``, the largest double, is taken. A new attribute has no old value and takes a value of any kind, under the same rules for unit suffixes, areas, capacitances and finite numbers.

In a probe run outside CI, OpenSTA 3.1.0 read such values without a warning. The kit's ``typ_1p20V_25C`` library was edited and read with ``read_liberty``, and ``get_property`` gave an area of 0 for ``sg13g2_inv_8`` with ``area : abc`` and of -1 with ``area : -1``. With the rise and fall capacitances of its pin A and their ranges removed, ``capacitance : 0.0042pf`` gave the library's ``default_input_pin_cap`` of 0.006, and ``capacitance : -0.01`` gave -0.01. ``area : 1e999``, ``area : inf`` and ``area : 1.8e308`` gave an area of ``INF``, and ``area : nan`` gave ``nan``.

A rescale writes the view at the new point for the chosen cells, keeps only those cells of the base, and merges the view into them. Without ``--cells`` it takes the cells of ``signoff/jigstack.toml`` less those that ``signoff/pending`` leaves out, and without ``--process`` the process of the base's name (``typ`` is ``tt``). It drops the timing and internal power groups, the pin capacitance and its ranges, the pins' design-rule limits and the library's ``default_max_*`` and ``default_*_pin_cap``, because they were characterised at the base's corner and would miss at the new one. The kit's ``sg13g2_nand3_1`` ``cell_rise`` moves by -26 % from 1.2 V to 1.5 V. The result's leading comment names the command, followed by the base's licence.

A view or rescale point must lie inside the accepted range of its process: the supplies between the lowest and highest playback supply, and the temperatures that every supply of the process plays back, from the highest of their lowest temperatures to the lowest of their highest. The playback holds every corner of each range, so every accepted point lies between points that were played back. A temperature played back at one supply only, such as 175 C at tt and 1.2 V, stays outside the range. A refusal names the range.

.. list-table::
   :header-rows: 1

   * - process
     - supplies
     - temperatures
   * - tt
     - 1.2 V to 1.5 V
     - -40 C to 150 C
   * - ss
     - 1.08 V to 1.35 V
     - -40 C to 150 C
   * - ff
     - 1.32 V to 1.65 V
     - -40 C to 150 C

The point must also lie inside the supplies whose terminal voltages the sweeps of the model file cover. A stacked device's drain, gate and source-bulk voltages all reach the supply, so the highest such supply is the lowest top of the three sweeps (1.65 V with the committed model files). ``--cells`` takes only cells that the playback checks, the cells of ``signoff/jigstack.toml``, and refuses a cell that a pending row leaves out at the process of the point.

A rescale names every base cell that it leaves out, one line a cell with its reason, on stderr and in a comment after the generator line of the written library, and closes the list with the count of kept cells, such as ``kept 7 of 84 cells``. A cell is given the first reason of the table that holds for it, so a cell that is neither characterised nor covered by the model file is named for its missing geometry. A ``*/`` in a reason is written ``* /`` in the comment, so that the comment ends where the list ends.

.. list-table::
   :header-rows: 1

   * - reason
     - the cell
   * - ``not read from the kit netlist``
     - has a subcircuit that the kit reader does not take as MOS devices, such as the diode of ``sg13g2_antennanp``
   * - ``no fitted geometry``
     - has a transistor whose geometry has no fitted model in the model file of the process, named in the reason
   * - ``left out by a pending row``
     - is left out at the process by a row of the pending list, whose reason follows
   * - ``not characterised``
     - is not among the cells of ``signoff/jigstack.toml``
   * - ``not named by --cells``
     - is characterised but was not named when ``--cells`` was given

In the run of ``jigstack rescale sg13g2_stdcell_typ_1p20V_25C.lib --vdd 1.2 --temp 150`` on the committed tt model file, 8 of the 84 cells of the kit's typical library were kept. Of the 76 left out, 48 had no fitted geometry and 27 were not characterised, and ``sg13g2_antennanp`` was not read from the kit netlist.

``make rescale`` rescales the kit's typical library to ``typ_1p20V_150C`` and to 1.35 V and 85 C, a point at which no model was fitted and no view is written, in ``build/rescale/``. Yosys maps ``jigstack/designs/`` with each, ``signoff run signoff/rescale.toml`` reads and checks both at their points, and the playback reads every state back from both files and compares it with direct ngspice runs, held to the limit of the views. In the run that wrote ``reports/playback_rescale.md`` (``make rescale`` on the committed model file, in the CI run of commit ``80b3c7a``), all 36 states at each point were within the limit:

.. list-table::
   :header-rows: 1

   * - point
     - worst error
     - state
   * - tt, 1.2 V, 150 C (extrapolation)
     - -2.03 %
     - ``sg13g2_a21oi_1`` ``!A1&A2&!B1&Y``
   * - tt, 1.35 V, 85 C
     - +1.59 %
     - ``sg13g2_inv_8`` ``A&!Y``

Writing files
~~~~~~~~~~~~~

Every library, model file and report that jigstack writes goes through ``jigstack.files``, and so do the scripts that it writes for Yosys and OpenSTA. The text is written to a temporary file ``.NAME.XXXXXXXX.tmp`` beside the target and read back, and a library is parsed again and compared with the written data and comments. Only then is the temporary file renamed over the target, so that the target holds either its old text or the whole new one. The written file takes the mode 0666 less the umask, whatever the mode of the file that it replaces. The run folders and cache records of the ngspice pool are the pool's own, and a cache record is written to a temporary name and renamed as well.

When a write fails, the temporary file is removed and the old target is left as it was. The message names the target and the cause, as in ``jigstack subset: cannot write build/x.lib: [Errno 28] No space left on device``, and the subcommand exits with status 1.

The following outputs are refused before any input is read.

.. list-table::
   :header-rows: 1

   * - output
     - message
   * - the same file as an input, in any spelling, through a symbolic link or as a hard link
     - ``cannot write OUT: it is the input IN``
   * - a file in a folder that does not exist
     - ``cannot write OUT: no folder FOLDER``
   * - an existing file that may not be written
     - ``cannot write OUT: [Errno 13] Permission denied``

The inputs of ``subset``, ``merge`` and ``edit`` are their Liberty files, and those of ``view`` and ``rescale`` are the base, the three model files and the pending list. The paper report, the device playback and ``jigstack residuals`` take the model files as inputs. No folder is created, so the Makefile creates ``build/lib``, ``build/rescale``, ``lib``, ``models`` and ``reports`` in the targets that write into them. The reports of the playback, the convergence check, the device playback and the paper are removed when their run starts, so that a run that stops leaves no report of an earlier run.

Playback
--------

The playback compares every state of every characterised cell with a direct ngspice operating point of the kit netlist, at every written corner and at extra temperatures per process and supply. At a written corner the value is read back from the view through the Liberty reader, so a fault in the writer is seen. Elsewhere, and for a cell that a pending row leaves out, the prediction is used. A state misses when its error exceeds 5 % of the ngspice value or 1 pW, whichever is larger, and a temperature above the fitted 125 C is labelled extrapolation. A state whose direct run stepped has no reference, and a state that the solver cannot solve has no prediction. Either counts as a miss, so a model that sends the solver astray fails the playback with the rest of its states compared instead of stopping it. A written cell that misses fails the playback, and so does a left-out cell that misses nowhere. One run covers the three processes, so that this verdict takes every point into account, and writes one report per process.

.. list-table::
   :header-rows: 1

   * - process
     - supply
     - written corners
     - extra temperatures
   * - tt
     - 1.2 V
     - 25 C, 150 C
     - -40, 0, 40, 85, 115 and 175 C
   * - tt
     - 1.5 V
     - 25 C
     - -40, 0, 85 and 150 C
   * - ss
     - 1.08 V
     - 125 C, 150 C
     - -40, 0 and 85 C
   * - ss
     - 1.35 V
     - 125 C
     - -40, 0, 85 and 150 C
   * - ff
     - 1.32 V
     - -40 C, 150 C
     - 0 and 85 C
   * - ff
     - 1.65 V
     - -40 C
     - 0, 85 and 150 C

Of these temperatures, 0, 40, 85, 115, 150 and 175 C were not fitted, and 150 C and 175 C are labelled extrapolation. 175 C at tt and 1.2 V is a second extrapolation point under the same limit. The tt points at 1.5 V and 150 C and the ff points at 1.65 V and 150 C are there because they are corners of the accepted range of their process.

A cell that misses at any point of a process is left out of every view and rescale of that process, and a pending row keyed ``jigstack:liberty:CELL/typ_*/present`` (``slow_*``, ``fast_*``, or ``*`` for all three) says so with its errors. Such a row names every corner of a process, and the pending reader refuses any other corner pattern. The playback uses the prediction for a cell at the processes where it is left out, and fails on a cell that misses at a process without a row, on a cell written at a process whose row leaves it out, and on a row under which the cell misses nowhere at that process. ``sg13g2_nor2_2`` missed at tt and ss until the bare junction was split by the measured drain share (``A&B`` at ss, 1.35 V and 150 C, -17.09 % before and -1.69 % after), and is now written at every process. ``sg13g2_mux2_1`` has a reference at every point since the direct decks run at ``abstol=1e-15``, and is written. In the run that wrote ``reports/playback_tt.md``, ``reports/playback_ss.md`` and ``reports/playback_ff.md`` (``make playback`` on the committed model files of this release), the worst state error per point over the 40 states of the written cells was:

.. list-table::
   :header-rows: 1

   * - process
     - supply
     - temperature
     - source
     - worst error
     - state
   * - tt
     - 1.2 V
     - -40 C
     - prediction
     - -0.11 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - tt
     - 1.2 V
     - 0 C
     - prediction
     - +0.57 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - tt
     - 1.2 V
     - 25 C
     - library
     - +1.06 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - tt
     - 1.2 V
     - 40 C
     - prediction
     - +1.18 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - tt
     - 1.2 V
     - 85 C
     - prediction
     - -0.98 %
     - ``sg13g2_inv_8`` ``!A&Y``
   * - tt
     - 1.2 V
     - 115 C
     - prediction
     - -1.51 %
     - ``sg13g2_inv_8`` ``!A&Y``
   * - tt
     - 1.2 V
     - 150 C
     - library
     - -2.17 %
     - ``sg13g2_inv_8`` ``!A&Y``
   * - tt
     - 1.2 V
     - 175 C
     - prediction
     - -2.70 %
     - ``sg13g2_nand3_1`` ``!A&!B&!C``
   * - tt
     - 1.5 V
     - -40 C
     - prediction
     - -0.52 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - tt
     - 1.5 V
     - 0 C
     - prediction
     - +0.50 %
     - ``sg13g2_buf_1`` ``A&X``
   * - tt
     - 1.5 V
     - 25 C
     - library
     - +1.20 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - tt
     - 1.5 V
     - 85 C
     - prediction
     - +1.36 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - tt
     - 1.5 V
     - 150 C
     - prediction
     - -2.09 %
     - ``sg13g2_inv_8`` ``!A&Y``
   * - ss
     - 1.08 V
     - -40 C
     - prediction
     - -0.25 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - ss
     - 1.08 V
     - 0 C
     - prediction
     - -0.13 %
     - ``sg13g2_a21oi_1`` ``A1&A2&B1&!Y``
   * - ss
     - 1.08 V
     - 85 C
     - prediction
     - +1.56 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - ss
     - 1.08 V
     - 125 C
     - library
     - -1.03 %
     - ``sg13g2_a21oi_1`` ``A1&A2&B1&!Y``
   * - ss
     - 1.08 V
     - 150 C
     - library
     - -2.15 %
     - ``sg13g2_nand3_1`` ``!A&!B&!C``
   * - ss
     - 1.35 V
     - -40 C
     - prediction
     - -0.55 %
     - ``sg13g2_nand3_1`` ``A&B&C``
   * - ss
     - 1.35 V
     - 0 C
     - prediction
     - +0.35 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - ss
     - 1.35 V
     - 85 C
     - prediction
     - +1.58 %
     - ``sg13g2_nand3_1`` ``A&B&C``
   * - ss
     - 1.35 V
     - 125 C
     - library
     - -1.53 %
     - ``sg13g2_nor2_2`` ``!A&!B``
   * - ss
     - 1.35 V
     - 150 C
     - prediction
     - -2.13 %
     - ``sg13g2_nor2_2`` ``!A&!B``
   * - ff
     - 1.32 V
     - -40 C
     - library
     - +0.36 %
     - ``sg13g2_nand3_1`` ``A&B&C``
   * - ff
     - 1.32 V
     - 0 C
     - prediction
     - +1.13 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - ff
     - 1.32 V
     - 85 C
     - prediction
     - -1.17 %
     - ``sg13g2_a21oi_1`` ``A1&A2&!B1&!Y``
   * - ff
     - 1.32 V
     - 150 C
     - library
     - -2.39 %
     - ``sg13g2_nor2_2`` ``!A&!B``
   * - ff
     - 1.65 V
     - -40 C
     - library
     - -0.49 %
     - ``sg13g2_inv_8`` ``A&!Y``
   * - ff
     - 1.65 V
     - 0 C
     - prediction
     - +0.61 %
     - ``sg13g2_a21oi_1`` ``A1&A2&!B1&!Y``
   * - ff
     - 1.65 V
     - 85 C
     - prediction
     - +1.36 %
     - ``sg13g2_nor2_2`` ``A&!B``
   * - ff
     - 1.65 V
     - 150 C
     - prediction
     - -1.85 %
     - ``sg13g2_nand3_1`` ``A&B&!C``

Device playback
---------------

The device playback looks inside a state. Each state of a cell is solved as for a view, and the solved node voltages, the rails and the inputs give every device its four terminal voltages. Each device is then run alone in ngspice at exactly those voltages and temperature, from ``jigstack/decks/device_point.sp``, and each term of the device model is set against the same term of the ngspice operating point. The deck instantiates the kit's MOS subcircuit through ``.lib cornerMOSlv.lib mos_PROCESS`` with the instance's own w, l, ng, ad, as, pd and ps, drives all four terminals, runs ``op`` and prints the terminal currents and the PSP operating-point currents. Its runs go through the pool like every other deck, so they are cached, and a run that steps fails. A missing or unreadable figure, a stepped run and a state without a solution stop the playback with the cell, state, device and point named. Nothing in it is gated.

The deck sets ``.option abstol=1e-15 vntol=1e-9 itl1=2000``, as the direct runs do. At the sweeps' 1e-18 A, a conducting 1.12/0.13 um PMOS of ``sg13g2_nand3_1`` at ff, 1.32 V and -40 C, with 1.5 nV across it, reached its operating point only by source stepping, because the node behind the gate resistance of the kit's PSP card cannot meet that tolerance in floating point. At 1e-16 A the same run converged directly and gave the same operating-point currents to the six printed digits, and the report is made at 1e-15 A, the setting of the direct runs.

``make device-playback`` runs ``jigstack device-playback`` with no point, which plays back the characterised cells at tt, 1.2 V and 25 C, at ss, 1.08 V and 125 C and at ff, 1.32 V and -40 C. It reads the model files in ``--models`` as they stand.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - default
   * - ``--process``
     - MOS corner of the one point played back (``tt``, ``ss`` or ``ff``)
     - none
   * - ``--vdd``
     - supply of that point, V
     - none
   * - ``--temperature``
     - temperature of that point, C
     - none
   * - ``--cell``
     - cell to play back, repeatable; at a given point each such cell gets a table of every term of every device
     - the cells of ``signoff/jigstack.toml``
   * - ``--models``
     - folder of the model files
     - ``models``
   * - ``--build``
     - folder of the cache and run folders
     - ``build``
   * - ``--jobs``
     - ngspice runs at once
     - one per processor
   * - ``--report``
     - Markdown report
     - ``reports/device_playback.md``

A point needs all of ``--process``, ``--vdd`` and ``--temperature``. Each device has seven terms, each a current in amperes in the physical direction given below.

.. list-table::
   :header-rows: 1

   * - term
     - direction
     - model
     - ngspice
   * - channel
     - drain to source
     - the channel current with its correction
     - PSP ``ids`` and ``idedge``, with the drain-source conductance that the terminals carry
   * - gate on or edge, at drain and at source
     - gate into the diffusion
     - the gate-on table where the gate sits above the diffusion in the NMOS frame, the edge table below
     - ``igd`` or ``igs``, each with half of ``igb``
   * - diode, at drain and at source
     - diffusion into the bulk
     - the drain's share of the bare-junction table at the drain, the rest at the source
     - ``-ijd`` or ``-ijs``
   * - tunnelling, at drain and at source
     - diffusion into the bulk
     - the band-to-band table where the gate sits below the diffusion
     - ``igidl`` with ``iavl``, or ``igisl``

The model terms are those that the solver adds into its terminal currents, and they must rebuild them. PSP reports its operating-point currents in the NMOS frame, with drain and source swapped wherever that frame's drain-source voltage is negative, and the playback turns them back to the instance's own terminals. ``ids`` leaves out a drain-source conductance of about 1 fS that the terminal currents include, so the channel is read off the terminal of the lower diffusion, less its gate share and plus its junction share, as the fit reads the channel off the sweep's source. The higher diffusion's terminal current, the bulk terminal current and the two junction currents must equal the sums of their terms within 1e-4 of the summed magnitudes plus 1e-18 A. The gate terminal current is not checked, because its path through the gate resistance loses about 1e-16 A to rounding at a gate voltage of 1 V. The error of a term is the model current less the ngspice current, over the ngspice current, so a negative error is a model current too small in magnitude in either direction.

The report lists, for each state, the term with the largest relative error and the term with the largest difference in amperes, and, for a cell named by ``--cell`` at a given point, a table of every term of every device in every state with the solved terminal voltages. A term whose model and ngspice currents are both below 1e-18 A is marked and not ranked. Neither is the channel of a device that conducts at switch level, because it carries the current of the cell's leakage paths at microvolts, so its error measures the on-resistance.

``make device-playback`` on commit ``d1dda7e`` also played back ``sg13g2_nor2_2`` at the points where it had missed its limit before the junction split, and at ss, 1.65 V and 52 C. Those points are no longer part of the run, because no state misses there, and each can be played back with ``--cell sg13g2_nor2_2`` and the point. In that run, on the model files committed now, the drain diode of XP1 of ``sg13g2_nor2_2``, the 2.24/0.13 um PMOS with ng=2 whose drain is the output, at 0 V against a bulk at the supply, gave the figures below. It was the largest difference in every state of the cell that missed its limit while the junction was split by area, and the last column gives its error in that release's run (``python -m jigstack.cli --jobs 4 device-playback``).

.. list-table::
   :header-rows: 1

   * - point
     - states
     - model
     - ngspice
     - error
     - error with the split by area
   * - ss, 1.08 V, 125 C
     - ``A&B``
     - -2.2448e-10 A
     - -2.2508e-10 A
     - -0.27 %
     - -28.51 %
   * - ss, 1.35 V, 125 C
     - ``A&B``
     - -2.7771e-10 A
     - -2.7838e-10 A
     - -0.24 %
     - -28.49 %
   * - ss, 1.08 V, 150 C
     - ``A&!B``, ``!A&B``, ``A&B``
     - -1.0742e-09 A
     - -1.0864e-09 A
     - -1.12 %
     - -29.34 %
   * - ss, 1.35 V, 150 C
     - ``A&!B``, ``!A&B``, ``A&B``
     - -1.3278e-09 A
     - -1.3423e-09 A
     - -1.08 %
     - -29.28 %
   * - tt, 1.2 V, 150 C
     - ``A&B``
     - -1.2825e-09 A
     - -1.2965e-09 A
     - -1.08 %
     - -29.28 %

The split by area gave the drain 36 % of the bare junction of this device, where PSP gives it half. At ss, 1.65 V and 52 C, a point outside the playback where ``!A&B`` read +4.40 % in the release with nine corners, the largest difference is the drain tunnelling of XP1, -4.3722e-11 A against -3.7894e-11 A (+15.38 %).

Kit comparison
--------------

``make kit-median`` sets the predicted leakage of every state of the written cells against the kit's shipped ``leakage_power`` values at the six shipped corners, each with its own process's model file, and fails when the median of the absolute errors at any corner exceeds 40 %. The run of ``make kit-median`` on the committed model files of this release, with ``sg13g2_nor2_2`` at every corner, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - states
     - median error
     - worst state
     - worst error
   * - ``typ_1p20V_25C``
     - 40
     - 4.5 %
     - ``sg13g2_nand3_1`` ``A&B&!C``
     - -16.3 %
   * - ``typ_1p50V_25C``
     - 40
     - 2.1 %
     - ``sg13g2_nand3_1`` ``A&B&!C``
     - -12.2 %
   * - ``slow_1p08V_125C``
     - 40
     - 0.7 %
     - ``sg13g2_nand3_1`` ``A&!B&!C``
     - -7.0 %
   * - ``slow_1p35V_125C``
     - 40
     - 1.0 %
     - ``sg13g2_nand3_1`` ``A&!B&!C``
     - -6.3 %
   * - ``fast_1p32V_m40C``
     - 40
     - 2.5 %
     - ``sg13g2_nand3_1`` ``A&B&!C``
     - -10.8 %
   * - ``fast_1p65V_m40C``
     - 40
     - 1.2 %
     - ``sg13g2_nand3_1`` ``A&B&!C``
     - -6.7 %

Design leakage
--------------

``make design-power`` maps the mapping design with each view, sets every input by case analysis, and compares OpenSTA's total leakage (``report_power``) with two references: the Liberty state sum, which adds the value of each instance's ``when`` state read from the view, and a flat ngspice operating point of the mapped netlist built from the kit's subcircuits. OpenSTA must agree with the Liberty state sum within 0.1 % and with ngspice within 5 % or 1 pW. With a case value on every input, OpenSTA carries the values through the cell functions and puts each instance in exactly one state. Without them it weights the states by a duty of one half.

In the run of ``make design-power`` on the committed views, in the CI run of commit ``80b3c7a``, the design mapped to 9 cells in each of the nine views, OpenSTA equalled the Liberty state sum within one unit in the seventh printed digit in every row, and the totals were:

.. list-table::
   :header-rows: 1

   * - view
     - inputs
     - OpenSTA, nW
     - ngspice, nW
     - error
   * - ``typ_1p20V_25C``
     - a=1 b=0 c=1
     - 2.7402
     - 2.7257
     - +0.53 %
   * - ``typ_1p20V_25C``
     - a=0 b=0 c=0
     - 1.898
     - 1.8994
     - -0.07 %
   * - ``typ_1p50V_25C``
     - a=1 b=0 c=1
     - 8.0843
     - 8.0113
     - +0.91 %
   * - ``typ_1p50V_25C``
     - a=0 b=0 c=0
     - 4.8252
     - 4.8152
     - +0.21 %
   * - ``slow_1p08V_125C``
     - a=1 b=0 c=1
     - 14.297
     - 14.413
     - -0.81 %
   * - ``slow_1p08V_125C``
     - a=0 b=0 c=0
     - 6.6902
     - 6.6811
     - +0.14 %
   * - ``slow_1p35V_125C``
     - a=1 b=0 c=1
     - 22.693
     - 22.904
     - -0.92 %
   * - ``slow_1p35V_125C``
     - a=0 b=0 c=0
     - 10.311
     - 10.393
     - -0.79 %
   * - ``fast_1p32V_m40C``
     - a=1 b=0 c=1
     - 5.6216
     - 5.6167
     - +0.09 %
   * - ``fast_1p32V_m40C``
     - a=0 b=0 c=0
     - 3.9752
     - 3.9747
     - +0.01 %
   * - ``fast_1p65V_m40C``
     - a=1 b=0 c=1
     - 24.487
     - 24.604
     - -0.48 %
   * - ``fast_1p65V_m40C``
     - a=0 b=0 c=0
     - 13.195
     - 13.225
     - -0.23 %
   * - ``typ_1p20V_150C``
     - a=1 b=0 c=1
     - 258.39
     - 260.45
     - -0.79 %
   * - ``typ_1p20V_150C``
     - a=0 b=0 c=0
     - 139.46
     - 141.09
     - -1.16 %
   * - ``slow_1p08V_150C``
     - a=1 b=0 c=1
     - 43.949
     - 45.387
     - -3.17 %
   * - ``slow_1p08V_150C``
     - a=0 b=0 c=0
     - 18.814
     - 18.956
     - -0.75 %
   * - ``fast_1p32V_150C``
     - a=1 b=0 c=1
     - 1389.7
     - 1385.2
     - +0.33 %
   * - ``fast_1p32V_150C``
     - a=0 b=0 c=0
     - 678.92
     - 685.07
     - -0.90 %

Mapping
-------

``make mapping`` maps ``jigstack/designs/majority_parity.v``, a three-input majority with a parity output, with each written view through Yosys's ``synth`` and ABC, and fails when the netlist holds a cell that the view lacks, an unmapped Yosys cell, or no cell. ABC breaks every design into two-input gates and maps nothing with a library that has no two-input NAND or AND, and it refuses a library without a buffer, so ``sg13g2_nand2_1`` and ``sg13g2_buf_1`` are written beside the cells of the release. In the run of ``make mapping`` on the committed views, each view maps the design to 9 cells: 3 ``sg13g2_a21oi_1``, 4 ``sg13g2_inv_8`` and 2 ``sg13g2_nand3_1``.

Coverage
--------

``jigstack coverage`` counts the cell instances of a mapped Verilog netlist and shows, for each cell type, whether one of the given Liberty libraries holds leakage for it. A library holds leakage for a cell that has a ``cell_leakage_power`` attribute or at least one ``leakage_power`` group. The netlist is read with the reader of the mapping, and instances are counted through the hierarchy from the top module, so the cells of a module that is instantiated twice count twice. A module of the netlist that holds no instance is a black box and is counted as a cell of its own name.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``NETLIST``
     - the mapped netlist, such as the ``write_verilog`` output of Yosys
   * - ``LIBRARY...``
     - one or more Liberty files, looked up in the order given
   * - ``--top NAME``
     - the top module, by default the one module that no other module instantiates
   * - ``--allow-missing``
     - exit with status 0 when some instances have no leakage

The table gives each cell type with its instance count, ``yes`` or ``no`` for leakage, and where it was found. That is the first library that holds leakage for the cell, with the number of its ``leakage_power`` states, and otherwise the first library that holds the cell at all. A cell that no library holds is shown as ``not in any library``. The last line gives the instances without leakage as a count and a share of all instances, with the libraries named.

.. list-table::
   :header-rows: 1

   * - status
     - when
   * - 0
     - every instance has leakage, or ``--allow-missing`` is given
   * - 1
     - an instance has no leakage, or a file is missing or unreadable, the top module is not found or not unique, or the top holds no cell instance
   * - 2
     - the command line is not understood

In a run on ``jigstack/designs/majority_parity.v`` mapped by Yosys 0.69 with the kit's typical library, ``lib/jigstack_sg13g2_typ_1p20V_25C.lib`` held leakage for ``sg13g2_a21oi_1`` and ``sg13g2_nand3_1`` only, and the command exited with status 1 after ``4 of 6 instances (66.7 %) have no leakage in lib/jigstack_sg13g2_typ_1p20V_25C.lib``.

Paper report
------------

``make paper`` writes ``reports/paper_tt.md``. It recomputes the closed forms of *Power Dissipation Analysis and Optimization of Deep Submicron CMOS Digital Circuits*, Section II, equations (9) and (13) to (21), first with the paper's own parameters and then with the fitted 0.74/0.13 um NMOS at 25 C, and sets them against ngspice operating points of one, two and three such devices in series with every gate at 0 V and 1.2 V across the stack. Nothing in it is gated. The run of ``make paper`` on the committed model file, in the CI run of commit ``80b3c7a``, gave:

.. list-table::
   :header-rows: 1

   * - quantity
     - printed
     - recomputed
     - fitted sg13g2
     - ngspice
   * - C of (13)
     - 1.4
     - 1.4016
     - 1.1931
     -
   * - x, root of (15)
     - 0.6
     - 0.5671
     - 0.5671
     -
   * - Vds3 of (15), mV
     - 16
     - 14.66
     - 14.57
     -
   * - Vds3 of (14), mV
     -
     - 16.28
     - 16.25
     - 18.36
   * - I_s1 : I_s2 : I_s3 of (21)
     - 23.31 : 1.8 : 1
     - 23.80 : 1.838 : 1
     - 12.05 : 1.734 : 1
     - 6.24 : 1.54 : 1

The recomputed column uses V_T at 300 K. The ngspice currents are those into the top drain of each stack, and Vds3 in ngspice is the voltage across the lowest device of the three-stack.

Limits
------

The 5 % or 1 pW state limit, the 40 % kit median limit and the fitted temperature range come from ``spec/leakage_limits.toml``, and the corners from ``signoff/jigstack.limits.toml``. Both files are locked copies.

Sign-off and faults
-------------------

``signoff/jigstack.toml`` includes the locked limits, gives ``lib`` to each of the nine locked corners, lists the eight characterised cells and holds ``lib/`` to ``build/lib/``. Four planted faults, each a patch in ``tests/faults/`` applied by ``signoff`` to a copy, must each fail a check.

.. list-table::
   :header-rows: 1

   * - fault
     - planted in
     - fails
   * - ``swapped_when``
     - the writer trades ``A&B&C`` and ``A&B&!C`` of ``sg13g2_nand3_1``
     - the playback
   * - ``pw_as_nw``
     - the writer states nW and writes pW
     - signoff's arcs check, on leakage
   * - ``kappa_sign``
     - the model evaluation flips the sign of kappa; built by ``make views`` with no refit
     - the playback
   * - ``doubled_length``
     - the netlist reader doubles the length of XN1 of ``sg13g2_nand3_1``
     - the playback

Package
-------

Each fact has one module that owns it. The checks share the pipeline and the direct runs of ``direct.py``, and two take a part of another: the design leakage check maps its design through the mapping check's Yosys run, and the leave-top-out run takes the term list and budget of the residual report. A transistor geometry (``kit.Geometry``: type, w, l, ng and the diffusion figures) is one type from the netlist reader through the sweeps to the fitted model, whose key has the form ``sg13_lv_nmos:w=0.74u:l=0.13u:ng=1``. A netlist instance (``kit.Instance``) and a fitted model (``device.Device``) each hold one.

.. list-table::
   :header-rows: 1

   * - module
     - owns
   * - ``spec.py``
     - the locked limits, the corners and their names, the playback points and the accepted range of ``view`` and ``rescale``
   * - ``pending.py``
     - the grammar of ``signoff/pending``, and the cells, stepped runs and leave-top-out misses that its rows name
   * - ``kit.py``, ``netlist.py``
     - the kit's paths, Liberty header, LEF sizes, SPICE subcircuits with their geometries, and the states of a cell
   * - ``pool.py``, ``progress.py``
     - ngspice jobs, the deck-hash cache, and the progress lines
   * - ``sweeps.py``, ``fit.py``, ``device.py``, ``kernels.py``
     - the device sweeps, the fit, the fitted currents and the refit under each kernel
   * - ``stacks.py``, ``leakage.py``
     - the switch levels and the batched node solution, and the prediction of each state
   * - ``direct.py``
     - the direct-run deck of a cell state and its reading, which the playback, the convergence check, the leave-top-out run and the bench share
   * - ``liberty.py``, ``boolean.py``, ``library.py``, ``edit.py``
     - the Liberty reader and writer, ``when`` and ``function`` strings, the leakage views, and the editor's subcommands
   * - ``verify.py``, ``convergence.py``, ``leave_top_out.py``, ``kitcompare.py``, ``mapping.py``, ``design_power.py``, ``device_playback.py``, ``paper.py``, ``residuals.py``, ``sweep_tolerance.py``
     - one check or report each
   * - ``cli.py``, ``commands.py``, ``develop.py``, ``arguments.py``
     - the entry point, the one parser of every subcommand and step, the developer steps, and the shared options

The tests build geometries, instances and fitted models through one factory, ``tests/transistors.py``, and the single-state solver that the batch is held to lives in ``tests/single_state.py``.

Flow
----

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - reads
     - writes
   * - sweeps and fit
     - ``make fit``
     - kit MOS models through the kit's ``.spiceinit``, cell netlists
     - ``models/sg13g2_lv_tt.json``, ``models/sg13g2_lv_ss.json``, ``models/sg13g2_lv_ff.json``
   * - views
     - ``make views``
     - the committed model file, kit Liberty header and cells, LEF, ``signoff/pending``
     - ``build/lib/jigstack_sg13g2_CORNER.lib``
   * - model check
     - ``make models``
     - a fresh fit of each process
     - exit status: fails when a refit differs from its committed file (Reproducible refit)
   * - playback
     - ``make playback``
     - written views, model files, direct ngspice runs
     - ``reports/playback_tt.md``, ``reports/playback_ss.md``, ``reports/playback_ff.md``, exit status
   * - device playback
     - ``make device-playback``
     - model files, single-device ngspice runs
     - ``reports/device_playback.md``
   * - convergence
     - ``make convergence``
     - direct ngspice runs, ``signoff/pending``
     - ``reports/convergence.md``, exit status
   * - rescale
     - ``make rescale``
     - the kit's ``typ_1p20V_25C`` library, the committed model file, direct ngspice runs
     - ``build/rescale/``, ``reports/playback_rescale.md``, exit status
   * - mapping
     - ``make mapping``
     - written views, ``jigstack/designs/majority_parity.v``
     - exit status: fails unless Yosys and ABC map the design to the view's own cells
   * - sign-off
     - ``signoff run signoff/rescale.toml`` and ``signoff run signoff/jigstack.toml``
     - everything above
     - ``build/signoff/rescale/report.json``, ``build/signoff/jigstack/report.json``

``make samples`` copies the views to ``lib/``, where ``signoff``'s rebuilt check holds them equal to ``build/lib/``. Every ngspice run goes through a thread pool with one run folder per worker and one thread per ngspice process. Results are cached under ``build/cache`` by the SHA-256 of the deck, the ``.spiceinit``, the OSDI files, every file that the deck reads through ``.lib`` or ``.include``, and the whole ``ngspice -v`` output. A garbled cache record stops the run with its file named, and the job runs again once that file is deleted.

Project folder
--------------

The locked limits, the sign-off configuration and corner file, the pending list and the model files are read from the project folder, whatever the current folder. ``make venv`` installs the package editable, so the project folder is the folder above the installed ``jigstack`` package. The global option ``--project DIR`` of ``jigstack`` names another folder and takes precedence. A folder that holds no ``spec/leakage_limits.toml`` is refused with exit status 1, and the message names ``--project``. The defaults below lie in the project folder, while a path given on the command line is taken relative to the current folder.

.. list-table::
   :header-rows: 1

   * - file or option
     - default in the project folder
   * - locked limits
     - ``spec/leakage_limits.toml``
   * - sign-off configuration and corner file
     - ``signoff/jigstack.toml``, ``signoff/jigstack.limits.toml``
   * - ``--pending``
     - ``signoff/pending``
   * - ``--models``
     - ``models``
   * - ``--build``
     - ``build``
   * - ``--out`` of ``views`` and ``samples``, ``--library-folder`` of ``playback``
     - ``build/lib``
   * - ``--target`` of ``samples``
     - ``lib``
   * - reports
     - ``reports``

Command line
------------

``jigstack`` is the package's command, and the Makefile runs every step through it as ``python -m jigstack.cli --jobs N STEP``. The run options ``--build``, ``--models`` and ``--jobs`` are defined once and are taken before or after the subcommand, and a step takes only those it uses. ``--project`` stands before the subcommand, and every default path lies in the project folder. ``jigstack --help`` lists the user subcommands (``subset``, ``merge``, ``edit``, ``view``, ``rescale`` and ``coverage``) and, in a section of their own, the developer steps that the Makefile runs (``fit``, ``residuals``, ``check-model``, ``refit-kernels``, ``views``, ``samples``, ``playback``, ``device-playback``, ``convergence``, ``leave-top-out``, ``kit-median``, ``mapping``, ``design-power``, ``paper`` and ``sweep-tolerance``). ``jigstack SUBCOMMAND --help`` gives the options of each with their units and defaults. A report names the command that wrote it in its first line, as ``jigstack`` with the whole command line less ``--jobs``. Only ``make bench`` runs a module of its own, ``python -m bench.speed``, with the same run options.

The command loads only what its subcommand needs. ``--help`` and the file-level subcommands ``subset``, ``merge``, ``edit`` and ``coverage`` load neither scipy nor the fitting code, and only the developer steps that fit load them. In 11 runs of ``cd /tmp && jigstack --help </dev/null >/dev/null`` on two processors, the whole process took a median of 0.24 s of wall time and 0.24 s of CPU time, against 1.44 s and 1.70 s when every subcommand's modules were loaded at start.

.. list-table::
   :header-rows: 1

   * - subcommand
     - option
     - meaning
     - default
   * - any, before the subcommand
     - ``--project DIR``
     - project folder, as under Project folder
     - the folder above the installed package
   * - any step that uses it, before or after the subcommand
     - ``--build DIR``
     - folder of the ngspice result cache and run folders
     - ``build``
   * - any step that uses it, before or after the subcommand
     - ``--models DIR``
     - folder of the model files ``sg13g2_lv_PROCESS.json``
     - ``models``
   * - any step that uses it, before or after the subcommand
     - ``--jobs N``
     - ngspice runs at once, and for ``views`` the state-solving processes, a whole number of 1 or more
     - one per processor
   * - ``fit``, ``check-model``
     - ``--process``
     - MOS corner, ``tt``, ``ss`` or ``ff``
     - ``tt``
   * - ``views``
     - ``--out DIR``
     - folder of the written views
     - ``build/lib``
   * - ``views``, ``view``, ``rescale``, ``playback``
     - ``--pending FILE``
     - pending list whose rows leave cells out
     - ``signoff/pending``
   * - ``samples``
     - ``--out DIR``, ``--target DIR``
     - folder of the written views, and the folder they are copied to
     - ``build/lib``, ``lib``
   * - ``subset``, ``merge``, ``edit``
     - as under Liberty editor
     - Liberty files to read and ``-o OUT`` to write
     - none
   * - ``view``, ``rescale``
     - ``--vdd``, ``--temp``
     - supply in V and temperature in C, both required
     - none
   * - ``view``, ``rescale``
     - ``--process``
     - MOS corner, required by ``view``
     - for ``rescale``, the corner in the base's library name
   * - ``view``, ``rescale``
     - ``--cells A,B``
     - cells to write
     - the cells of ``signoff/jigstack.toml`` that the pending list keeps
   * - ``playback``
     - ``--cell``, ``--corner``
     - a cell and a written corner, each repeatable
     - every cell of ``signoff/jigstack.toml`` at every written corner
   * - ``playback``
     - ``--process``
     - the written corners of this process only
     - all three processes
   * - ``playback``
     - ``--temperature``
     - extra temperature in C, repeatable
     - the extra temperatures of each supply, as under Playback
   * - ``playback``
     - ``--library-folder DIR``
     - views read back at the written corners
     - ``build/lib``
   * - ``playback``
     - ``--libraries DIR``
     - every library of the folder at the point its header names, with no extra temperatures
     - none
   * - ``playback``
     - ``--limits FILE``, ``--corner-file FILE``
     - state limit and fitted range, and the written corners
     - ``spec/leakage_limits.toml``, ``signoff/jigstack.limits.toml``
   * - ``playback``
     - ``--report FILE``
     - one report of every point
     - ``reports/playback_PROCESS.md`` for each process
   * - ``paper``
     - ``--process``, ``--report FILE``
     - MOS corner and the Markdown report
     - ``tt``, ``reports/paper_PROCESS.md``
   * - ``device-playback``
     - as under Device playback
     - one point with ``--vdd`` in V and ``--temperature`` in C
     - the points of ``make device-playback``

A negative number is a value in any form that Python reads as a float, so ``--temp -4e1`` is -40 C. A number is refused unless it is finite, and ``--jobs`` unless it is a whole number of 1 or more. Such a refusal is a usage error that names the option and its unit.

.. list-table::
   :header-rows: 1

   * - exit status
     - meaning
   * - 0
     - done, and every check passed
   * - 1
     - refused input, a failed check, or a run stopped on an error, with the reason on stderr
   * - 2
     - usage error, such as an unknown option, a missing argument or a number that is not finite
   * - 130
     - interrupted

Progress goes to stderr. Each batch of ngspice runs gives lines with its stage and its counts of decks cached, run and failed (``sweeps ss: 44 of 88 decks, 12 cached, 32 run, 0 failed``). The sweeps of a process, the playback, the convergence check and the leave-top-out run of a process are each one batch over all their points. The fit names each geometry as it fits it (``fit tt: 3 of 11 sg13_lv_nmos:w=0.74u:l=0.26u:ng=1``), and ``views`` names each process as it predicts its corners (``views: 2 of 3 ss``). ``view`` and ``rescale`` solve every cell in one batch, which takes well under a second, and print no progress.

On a terminal each stage is one line redrawn in place. In a file each fitted geometry and predicted process has a line of its own. A batch of ngspice runs gives a line each time another tenth of its decks has ended, counted in whole decks, and a last line with its totals, so a batch of ten decks or fewer gives a line for every deck. A count decides when a line is printed, never a clock, so the log of a run reads the same on any machine.

No report, sample library or model file depends on the number of jobs. The command line that a report names in its first line leaves ``--jobs`` out.

The fit prints, for each geometry, the largest relative error of each term in percent, the largest threshold error in mV, and the worst factor between the fitted and the swept drain current where their signs agree, with the count of sweep points beyond a factor of 10. ``check-model`` names the fresh value of each difference first and the committed value second. A differing number is given with its difference relative to the committed value, the quantity that ``make models`` bounds.

A Ctrl-C prints ``jigstack: interrupted`` and nothing else, and the exit status is 130. This holds from the command's first statement, while numpy, scipy or the kit are still loading, and a Ctrl-C then writes no file. Runs not yet started are cancelled, and every ngspice still running is killed and leaves no cache record and no failed deck. Each ngspice runs in its own process group, so that a Ctrl-C on the terminal reaches only ``jigstack``, which then kills the runs. The state-solving processes of ``views`` ignore the Ctrl-C and finish the batch in hand, and the batches not started are cancelled.
