Design review
=============

Two rounds of findings against the plan came before design work. The first round gave eleven, each worked with short ngspice-45 and OpenSTA 3.1.0 runs on this kit before the plan was changed, and the figures in its failing cases are those runs'. The plan carries every fix. The second round gave four cases from reading the plan, which we ran or reasoned through against the built flow. A later review of the sections that the plan added for the next release (corners, engine, SG13G2, distributed runs and budgets) gave findings 12 to 19. Findings 12 to 16 came from reading the plan, and 17 to 19 from the review's own runs: a clean-clone CI with an empty environment, decks, and the kit files read. The figures in their failing cases are the review's. A third review worked the bare output as the first load index through the design and gave findings 20 to 24, from a random point of the draw that lay below the first index and from short ngspice-45, OpenSTA and Yosys cases. A fourth review read the plan's single capacitor stage for both kits, the SG13G2 switch, Slurm in CI and the budgets, and gave findings 25 to 28 from short ngspice-45 probes and package look-ups. These tables keep each finding with the test or run that covers it. A finding whose part is not built yet says so, and the part stands on ``signoff/pending``.

Tests are named by their tcltest name (``tests/*.test``). Faults are the ``[[fault]]`` entries of ``signoff/accrue.toml``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - Settling judged against the wrong state's leakage. On buf_2, A rising at 10 fF, the supply current is 8.5 pA before the edge and 7.1 pA after it, so a 1 % current test never passes.
     - high
     - The window ends on node levels (0.1 % of VDD) and on charge (under 0.05 fC over the last doubling, less the new state's leakage). Leakage is subtracted per state, before and after the input crosses 50 %.
     - ``measure-1.1`` and ``measure-1.2`` (leakage of each state, and the order of the states), ``measure-3.3`` (an unsettled point fails); every point of every ``bin/accrue char`` run settles or stops the run.
   * - 2
     - The balance cannot close with the load charge taken from VPWR, and the signed probe in the energy adds C·V² to the fall.
     - high
     - The balance uses signed charges over the pair. The energy subtracts only the positive part of the probe, which must equal C_load·VDD within 0.1 %.
     - ``measure-2.1`` (74.3 fJ and 13.5 fJ at 10 fF), ``measure-2.2`` (the load-charge patch gives 120.2 fJ), ``measure-2.3`` to ``measure-2.5`` (probe on the wrong edge, 0.11 % and 0.09 % short, negative unate); fault ``load_charge_left_in``, caught by ``bin/accrue check energy``.
   * - 3
     - The balance tolerance was five times looser than the energy bound.
     - medium
     - The balance closes within a quarter of the energy bound divided by VDD (0.28 fC at 2 fJ).
     - ``measure-3.1`` (0.28 fC fails, 0.27 fC passes, both signs), ``measure-3.2``.
   * - 4
     - MOS gates past the last model bin (20.2 µm) fail, and ngspice reports the previous circuit's values after a failed ``reset``.
     - high
     - Bin-checked ladders, MOS plates as arrays of in-bin squares, and every error line fails the deck. Each point prints a mark that must equal its index.
     - ``run-1.2`` to ``run-1.6`` (error lines), ``run-1.10`` (a stale mark), ``bad-2.3`` and ``cache-4.1`` (a 30 µm nfet_01v8 in a real run fails and caches nothing), ``bad-2.4`` (in ngspice-45 a failed ``reset`` leaves no circuit, so the point prints nothing; the mark catches a rerun of the previous circuit). ``caps-3.5`` to ``caps-3.14`` read the bins from the kit and refuse 20.5 µm before a deck is written, and ``caps-6.2`` runs the nfet ladder to 20 µm. The plan's arrays "using mult" do not hold as written: ``mult=8`` on the kit's subcircuit leaves one gate's capacitance (``review-4.2``, a listed miss), while ``m=8`` gives eight gates (``review-4.3``), so arrays are drawn with ``m=`` or as separate instances. The MOS hold-plate fault draws four separate 13.6 µm pfet gates and is caught by both hold-plate rows (faults ``mos_hold_plate`` and ``mos_hold_plate_variation``).
   * - 5
     - OpenSTA adds a three-state driver's own 1.5 pF to its net, so the hold plate is counted twice.
     - high
     - Three-state outputs are indexed by total net capacitance. The first index was C_Z + 0.5 fF, and is C_Z itself since finding 18.
     - ``tests/three_state.test`` (a first index below C_Z is refused; C_Z of accrue_sample_mim against the plate plus the switch's junctions) and ``tests/three_state_index.test`` (OpenSTA's ``report_net`` and ``report_dcalc`` on hand-written libraries and on the built one: from no external load to the drive limit every lookup of the three switches stays on the grid, ``three_state_index-4.1`` to ``-4.6``). signoff 1.6c adds the index to C_Z instead, so its Z items stand on the pending list as 'tool:' rows and ``bin/accrue check energy`` stands in.
   * - 6
     - OpenSTA charges A to Z energy while EN is low, because it takes Z's activity from ``function`` alone.
     - high
     - ``power_top`` annotates Z's activity, and the hand sum uses per-arc event counts.
     - ``bin/accrue check power`` annotates Z's activity from the stimulus and compares ``report_power`` with a hand sum of every edge (``reports/power_tt_025C_1v80.md``, ``tests/check_power.test``). With the enable held every instance is within 0.001 %. With TE_B toggling at duty 0.5, OpenSTA shares Z's activity among ebufn_2's groups by ``when`` probability and comes out 6.3 % under the events' sum, listed as ``miss:power:toggling/u2``. The README gives the annotation rule.
   * - 7
     - The disable arc measured the pull resistor, not the switch.
     - medium
     - An ideal source holds Z, and the delay ends when the switch current falls to 10 %. The switch current is Z's sense current less that of a copy held at the driven level, which carries only the enable edge's coupling.
     - ``tcl/disable.tcl`` measures the switch current, and ``bin/accrue check disable`` compares it at unseen transitions with a pull resistor toward the hold level extrapolated to zero resistance, each pulled copy less a rail copy through the same resistor (``reports/disable_tt_025C_1v80.md``, ``tests/disable.test``; ``disable-9.5`` on a known coupling pulse). A resistor to the opposite rail gave 1.9 to 13.4 ns at 5 to 80 kΩ, the plate's R·C, against 0.1 ns for the switch.
   * - 8
     - The process corners carry nominal capacitors, and the plate rows fail at the RC corners.
     - medium
     - Each corner loads the section that signoff loads, plate value rows hold at the tt corners, and the RC corners get rows bounded by the kit's spread.
     - ``sky130::section`` maps each corner to its section, ``run-2.3`` checks that a deck loads the tt section and names every included file, and ``corners-1.1`` to ``corners-1.5`` compare our model lines with the decks that ``signoff sim`` writes at one corner of each kind. The plate value rows name the six process and temperature corners with their reason, and the RC corners' rows are finding 17's.
   * - 9
     - The etch bias from the fit alone is ill-conditioned on this kit (a discriminant of exactly zero).
     - high
     - The card-based bias is reported, and the fit-alone estimate never takes the root of a negative number.
     - ``caps-7.1`` to ``caps-7.7`` (the card bias, discriminants of −1e-12 and +1e-12 inside the spread, cases just outside it, a garbled fit). ``bin/accrue caps`` reports the combined card's discriminant as −1.7e-13 inside a spread of 2.9e-12, and gives the double root (``reports/caps.md``).
   * - 10
     - The time step traded accuracy against time and memory.
     - medium
     - One options line for every deck, a step cap of 0.1 ns, ``destroy all`` after each point, and a 5 ps sample step in the reference.
     - ``bin/accrue report step`` (``reports/step_tt_025C_1v80.md``); the reference deck ``decks/energy_ref.sp`` samples at 5 ps.
   * - 11
     - signoff's energy comparison (a factor of 1.35) cannot see the load-charge fault on the switches.
     - medium
     - Our independent energy check catches it in the last load interval.
     - Fault ``load_charge_left_in`` with ``bin/accrue check energy``, which now covers the three-state arcs of ebufn_2 and accrue_sample_mim as well.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - case
     - outcome
     - what was run and what covers it
   * - 1
     - ngspice's default gmin (1e-12 S) across the junctions makes up most of the leakage at tt.
     - held, fixed
     - In ``signoff run signoff/accrue.toml`` at commit 3c0726a, buf_2 with A low drew 15.24 pW at the default gmin and 5.531 pW at 1e-15. Every deck now sets ``gmin=1e-15 abstol=1e-15``, and each leakage figure must hold within 1 % with gmin cut tenfold (``measure-4.1``). signoff compares at 1e-15 too, so no tool row was needed.
   * - 2
     - The bit driver's energy, taken with the plate on VGND, does not carry over to a DAC whose top plate floats.
     - held, fixed
     - ``bin/accrue report top-plate`` simulates four drivers on one plate (``reports/top_plate_tt_025C_1v80.md``). ``figures-4.1`` checks the floating cases against the series-capacitance hand sum. ``doc/method.md`` and a comment on the cell in the library state that the figures hold for a plate at a fixed voltage.
   * - 3
     - An enable edge that moves Z is charged twice, once in the enable-to-Z table and once as the enable pin's hidden power.
     - held, fixed
     - ``review-8.3`` simulates ebufn_2 with A high and 3 fF. At commit 5c9315c the planned tables charged 38.4 fJ for one enable event of 22.6 fJ. Each enable table is now the event less the enable pin's hidden energy for the same edge, and the written tables sum to 11.453 fJ against 11.448 fJ for the event. ``bin/accrue check energy`` checks every enable event against its table plus the hidden table at unseen points.
   * - 4
     - The cache key did not cover netlists that a deck includes, so a changed transistor could return old results.
     - held for the plan, fixed
     - Every deck inlines the cell's subcircuit, the kit's and our sized macros' alike, so the key covers it (``run-3.5``).

Corners, engine, SG13G2, budgets and the built flow
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 39

   * - #
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 12
     - The SG13G2 Liberty header cannot be read as planned. None of the six sg13g2_stdcell Liberty files has a ``voltage_map`` or a ``pg_pin``, all use a leakage unit of 1pW, and the kit ships no Liberty for the cap corners, so the header reader stops on the missing ``voltage_map (VDD)``.
     - high
     - The header rule sits in the kit adapter: units and thresholds from the kit file, leakage in its unit, ``voltage_map`` from the corner where the kit has none, and the typ_1p20V_25C header under the cap corners' own names. A test reads a real SG13G2 header.
     - ``sg13g2::header`` in ``kits/sg13g2.tcl`` reads the kit's file with no rails asked for and writes ``voltage_map`` from the corner (VDD at its supply, VSS at 0); ``sg13g2-4.1`` reads the real typ_1p20V_25C header (1ns, 1pW, 1 pf) and gives capwcs_1p20V_25C typical's header under its own name, and ``sg13g2-4.2`` shows the sky130 reader still asking for its four rails. sky130's rule sits in ``sky130::header`` the same way, and ``liberty::kit_header`` asks the corner's adapter (``kit_cells-4.4``). The SG13G2 libraries at typ_1p20V_25C and the two cap corners use it: ``kit_cells-4.1`` reads the committed typical library's 1pW leakage unit, its ``voltage_map`` of VDD at 1.2 V and VSS at 0, and VDD and VSS as each cell's ``pg_pin`` groups, and signoff's liberty check passes on all three (``signoff run signoff/accrue_sg13g2.toml`` in the clean-clone CI run of commit 5fe5e30).
   * - 13
     - CI cannot hold the next release within 60 minutes. A clean-clone CI of the tt library alone took 46 min 44 s wall and 93 core-minutes on 8 cores, with the cores about a third busy during characterisation and 14 minutes in signoff's faults.
     - high
     - CI's budget is a measured sum per step: one worker pool over cells and corners, fewer and longer decks, the energy reference spread over the pool, fault builds that reuse the cache, and fixed lists of unseen points outside tt. The Slurm cluster runs in a make target with a committed report.
     - ``bin/accrue char`` puts every cell, and any number of corners, into one pool, each cell a coroutine that waits for its own decks alone (``pool-1.1`` to ``pool-1.4`` on stub decks: two cells interleave, a stage waits only for its own previous stage, a deck asked for twice runs once; ``pool-2.1``: a failing deck of one cell fails the run and leaves no library, and the other cell's stored decks serve its next run). A deck holds a whole 7 × 7 table. Post-processing runs in a process of its own (``pool-4.1``, ``pool-4.2``). Cache results must be numbers (``cache-2.7``): the energy reference's data decks carried a word among their values, so every lookup found them garbled, deleted them and ran them again, which was most of the faults' 14 minutes. A fault build on a copy with the cache runs only the decks that its patch changes (``faults-1.1``, six decks for area-only sizing; ``faults-1.2``, none for the load-charge fault). ``.ci/run`` on a clean clone of commit 1a80c7e took 13 min 28 s and 81.7 core-minutes, characterisation 4 min 41 s with the cores 96.8 % busy and signoff's faults 52 s (``reports/performance.md``). The fixed lists of unseen points outside tt wait on the corners (``corner:*/present`` rows).
   * - 14
     - The energy-reference budget is smaller than its work: the two switches need 54 transients of about 30 s each at a fixed 1 ps step, 1,620 deck-seconds before any model loading.
     - medium
     - The budget comes from the measured cost per transient, and a cheaper reference is accepted only with its measured difference from the 1 ps run at one point.
     - The reference runs in decks of at most two transients, the decks with the most samples first, spread over the pool with the other checks (``check_energy-7.3``, ``check_energy-7.5``). At two points of ebufn_2 the split reference gives the same figures as one deck, to the last digit (``check_energy-7.4``). ``reports/energy_tt_025C_1v80.md`` gives each reference's deck seconds and seconds a transient, from the run times kept in the cache (``check_energy-8.3``): 22 to 28 s a transient on the switches. No cheaper setting is used, so every transient keeps its step of 5 ps or less.
   * - 15
     - The SG13G2 cap corners scale only the area term. cornerCAP.lib sets ``CJ`` to 0.9 and 1.1 times typical while the perimeter term ``CJSW`` stays fixed, so a 20 fF plate reads 18.057 and 21.942 fF, and a check that every term scales by 0.9 and 1.1 fails on a correct flow.
     - medium
     - The expected ratio of each term comes from the card (area 0.9 and 1.1, edge 1.0, constant 0), and the report prints the measured ratios beside them, with the card's temperature terms.
     - The capacitor stage (``tcl/caps.tcl``, one for both kits; ``make kit-caps`` in CI) takes each expected ratio from the card that the adapter reads (``sg13g2::card``) and judges the measured ratios within 0.5 % and each fit's constant within 0.01 fF of the card's own (``sg13g2-2.1``: a case just past each bound, above and below; ``sg13g2-2.2``: the constant against sky130's 0.045 fF, both ways; ``sg13g2-3.1``: only the area density moves). ``reports/caps_sg13g2.md`` (``bin/accrue caps`` in the clean-clone CI run of commit 9b1ea8c) gives ratios of 0.900000 and 1.100000 for the area term and 1.000000 for the edge, and the 20 fF plate at 18.0576 and 21.9424 fF and at −40 and 125 °C. The SG13G2 sampling switch and the slow and fast corners are not built yet (``todo:sg13g2:sampling_switch`` and two ``corner:`` rows).
   * - 16
     - The Slurm equality check can pass with no deck run through Slurm, because after the local build every cache key is found and ``srun`` is never called.
     - medium
     - The Slurm pass runs against an empty cache and counts its ``srun`` launches, which must equal the cell's deck count, and a failing launcher prefix fails the run.
     - Not built yet: ``todo:flow:slurm``. ``ACCRUE_LAUNCHER`` replaces the launcher prefix today, and ``run-3.2`` to ``run-3.4`` cover a prefix that runs the deck, a garbled prefix and a launcher off the PATH.
   * - 17
     - The plate rows at the RC corners used a rounded spread: the drawn 3.0123 µm bit plate reads 16.7466 fF at ll, under the planned 16.8 fF.
     - medium
     - At hh and ll each plate is held within 1 % of the value that the corner's card gives for the drawn side, and the nominal rows hold at the six process and temperature corners.
     - The rows ``bit_plate_hh``, ``bit_plate_ll``, ``hold_plate_value_hh`` and ``hold_plate_value_ll`` of ``signoff/accrue.toml`` hold the drawn plates within 1 % of 23.6600, 16.7466, 1684.124 and 1325.754 fF, the cards' values for the drawn sides computed in Tcl, and ``corners-6.1`` to ``-6.4`` compute each bound from the card again and simulate the plate at its corner between them. The nominal rows name the six process and temperature corners.
   * - 18
     - The three-state grids started above the net that a bare output presents. With nothing on Z, OpenSTA looked up 1.50145 pF against a first index of 1.50195 pF and extrapolated, in all 8 lookups of accrue_sample_mim and of ebufn_2. The kit's ebufn tables start at 0.5 fF of external load, below their own Z capacitance, so the plan's claim that they start at C_Z + 0.5 fF was wrong.
     - low
     - Three-state tables start at C_Z, the net of a Z with no external load, whose bench has no external capacitor. C_Z is rounded to seven digits before the index is built, so that the written capacitance and the first index are one number.
     - ``three_state-1.1`` and ``-1.3`` (the index and an unrounded C_Z), ``three_state_index-3.6`` (a hand-written library with no external load: on the grid from C_Z, 0.0005 pF under it from C_Z + 0.5 fF), ``three_state_index-4.1`` to ``-4.6`` (the built library from no load to the drive limit for all three switches), ``three_state-1.7`` and ``-1.8`` (the points with no external load run in decks of their own, with no capacitor and no probe, because a 0 F capacitor behind the probe stops accrue_sample_pmos's A-to-Z deck).
   * - 19
     - The tool depended on the locale. With LANG unset, tclsh read our sources as ISO 8859-1 while reports were written as UTF-8, so ``cv-8.1`` found no "27 °C" line and a clean-clone CI under ``env -i`` ended 562 passed, 1 failed.
     - low
     - ``tcl/accrue.tcl`` sets the system encoding and the console to UTF-8 and sources every file as UTF-8, and ``tests/all.tcl`` runs each test file with ``-encoding utf-8``.
     - ``locale-1.1`` (a report written in a child process under LANG=C equals the one under C.UTF-8, byte for byte), ``locale-1.2`` (a literal degree sign in a test file), and ``.ci/run`` on a clean clone of commit 1b7946c under ``env -i PATH=$PATH HOME=$(mktemp -d)``, which ended 576 passed, 0 failed.

The bare output as the first load
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 39

   * - #
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 20
     - Loads below the first index are extrapolated. inv_1 at 0.284 ns and 0.1 fF, a point of the random draw with seed 20261221, came out of the library 5.25 % slow in rise slew and 2.00 ps slow in fall delay against a direct run, because the first index was 0.5 fF and OpenSTA extrapolates below it without a warning.
     - medium
     - Index 2 starts at the bare output, 0 pF for a two-state output and C_Z for a three-state one, in place of the first ratio load.
     - ``measure-5.1`` (the grid), ``drawn-3.1`` (every load index of the built library starts at 0 pF or at C_Z), ``drawn-1.1`` to ``drawn-1.4`` (the drawn point through OpenSTA's ``report_dcalc`` on the built library against our own direct run of the kit's netlist, ``tests/cases/drawn_inv_1.sp``). The lists of unseen points already hold a point inside the first interval of each axis (``check_energy::unseen_points``, ``check_energy-1.1``), now between the bare output and the next index, for energy, delay and slew.
   * - 21
     - The settling rule as written stops every slow point at a leaky corner: buf_2 leaks 0.52 nA at ff_100C_1v95, which adds 0.05 fC in 0.1 ns.
     - high
     - The rule subtracts the end state's DC leakage over the doubling before the 0.05 fC test, as ``decks/arc.sp`` does.
     - ``measure-1.5`` runs buf_2 at ff_100C_1v95, where it leaks 0.405 nA with A low and 0.196 nA with A high: a 1.5 ns point at the 0.32 pF limit settles in a 26 ns window without a doubling, with the end state's leakage in its charge test. At 0.405 nA the leakage adds 0.05 fC in 0.12 µs, not in 0.1 ns, so the failing case's figure is a thousand times too large and the rule holds at this corner either way. Leakage is kept out of every other tail as well. The three-state output capacitance takes each held level's leakage off its charge (``three_state-1.10``), whose tail ebufn_2 had failed at ss_100C_1v60 with 55 aC of leakage. The independent energy run judges its tail by the change between the window's last two tenths, so that a steady leakage of any size passes (``check_energy-6.6``): a switch's held states leak far apart with Z low and high at the hot corners, and the library writes their mean, which left 0.12 fC beyond it in the tail of an accrue_sample_mim disable event under `make corners`.
   * - 22
     - The bare column in decks of its own costs a model load per table, and CI already ran past its budget.
     - medium
     - The bare point runs at 0 F in its row of the loaded deck, and only a cell whose transients stop there sets ``bare_alone`` (accrue_sample_pmos, whose A-to-Z deck stops with "timestep too small" at 0 F). A bare point's probe is held to the decks' chgtol of 1e-19 C, because its integral of a zero current is a few 1e-30 C. CI writes the library on the committed grids with one round of midpoints and fails where a midpoint would need a split.
     - ``three_state-1.7``, ``-1.8`` and ``-1.9`` (bare points in their rows, and in decks of their own only with ``bare_alone``), ``measure-2.6`` (the probe floor, just inside and just past it, on either edge), ``measure-5.14`` to ``measure-5.18`` (one round on a committed grid, a planted grid with one interval too wide fails with its table and interval on either axis, grids read from a committed library), ``make test`` with ``GRIDS`` set to the committed library.
   * - 23
     - One Verilog file cannot hold a switch's delay inside every corner's tables: a switch rises in 8.76 to 11.99 ns at ss_100C_1v60 and 5.48 to 7.31 ns at ff_n40C_1v95.
     - medium
     - Each ``specify`` delay is a min:typ:max triplet from the fastest corner, tt and the slowest corner.
     - ``bin/accrue verilog`` writes each delay as min:typ:max over every corner's library (``liberty-9.6``: in either order of the other corners, ``liberty-9.7``: a corner that leaves a table out gives no value). signoff holds a delay to the range of every corner's tables together, so no 'tool:' row is needed.
   * - 24
     - The three-state index was ambiguous, and finding 18 misread the kit: the kit's ebufn_2 timing tables start at C_Z + 0.5 fF, and only its internal_power tables at 0.5 fF.
     - medium
     - A three-state index is C_Z plus the external ladder from 0, and the switches' max_capacitance is C_Z + 0.5 pF.
     - ``three_state-1.1`` (the index from C_Z, the ladder past it by ratio), ``three_state_index-4.1`` to ``-4.6`` (the built library from no load to the drive limit for all three switches), ``drawn-3.1``.

One capacitor stage, the SG13G2 switch, Slurm in CI and the budgets
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 39

   * - #
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 25
     - The one-node Slurm cluster never authenticates. slurmd, slurmctld and slurm-client 24.11.5 depend on munge, these machines start no munged, and the plan started only slurmctld and slurmd, so slurmd could not register.
     - high
     - The target sets up authentication itself (``auth/slurm`` with a key under ``build/slurm/``, or munged on its own key and socket there), started and stopped by its process ids.
     - Not built yet: the Slurm pass and its cluster are ``todo:flow:slurm``. ``run-3.2`` to ``run-3.4`` cover the launcher prefix that the pass will set.
   * - 26
     - The shared capacitor stage's MOS rules were sky130's and stopped on sg13_lv_pmos: the bin reader found no transistor line in the unbinned PSP 103 model, ``showmod`` asked for ``toxe`` where the card names ``toxo``, and the C–V ran 0 to 1.8 V past the 1.2 V supply.
     - medium
     - Each class comes from its kit's adapter with its bin rule (binned, or none), the names of its oxide thickness and permittivity, and a C–V range of 0 to the kit's VDD in 100 mV steps. A test runs the MOS rules on sg13_lv_pmos.
     - ``tcl/caps.tcl`` and ``tcl/cv.tcl`` serve both kits from the adapters' classes (``kits/sky130.tcl``, ``kits/sg13g2.tcl``), and ``kit_names-1.2`` fails on any cell or device name of either kit in ``tcl/``, read from the kits' own files (``kit_names-1.1``, ``kit_names-1.3``). ``sg13g2-6.1`` runs the rules on sg13_lv_pmos: no bins are read, the C–V has 13 points from 0 to 1.2 V, and ``showmod`` reads toxo as 1.970 nm (Cox 17.53 fF/µm², by hand from ε0·3.9/toxo); ``sg13g2-6.2``: a binned class on this kit fails. At 0 V every terminal of that gate sits at ground and ngspice's operating point falls back to its transient op, whose three warnings the class lets through. Every number that the capacitor reports of a clean-clone CI run of 65a761c print stands again, to its printed digits, in those of 9b1ea8c, compared number by number. The MOS hold plate of SG13G2, its C–V in the stage and the fault's SG13G2 twin come with the switch, ``todo:sg13g2:sampling_switch``.
   * - 27
     - The 2-core budget is overdrawn: the step table at d007396 measured 166.0 core-minutes and the record 173.1 to 195.4, 83 to 98 minutes on 2 cores against 60.
     - medium
     - The budgets give the idle clean-clone figure and the record, and name the savings that must pay for growth.
     - ``reports/performance.md`` keeps each step of a clean-clone CI run and the history of every such run. Its table for the one-stage change (``tclsh bin/accrue report ci CLONE BASE``, ``bench-5.5``) sets the steps of 65a761c beside those of 9b1ea8c, from two clean-clone runs made back to back on this 8-core machine with nothing else running: 66.6 and 64.0 core-minutes. Six such runs in all took 98.7, 63.7 and 66.6 core-minutes at 65a761c and 66.6, 68.6 and 64.0 at 9b1ea8c. Each run of 9b1ea8c ran 562 decks, one fewer than 65a761c (the drawn bit plate at tt takes the value of its sized run), and 576 decks of the same text stand in the caches of all six; their run times, which each cache keeps, sum to 3534 to 3826 s in the five later runs and to 5489 s in the first, made just after the machine had started. The steps' CPU time less the decks' run times (from each run's progress lines) was 445 s in the later runs of 65a761c and 436 to 463 s in those of 9b1ea8c, so the change adds no deck and no Tcl time to CI, and the totals differ by the machine's spread between runs of the same decks. Of the named savings, the fixed lists of unseen points at every corner but tt_025C_1v80 and typ_1p20V_25C run in CI (``check-corners``), the fault builds reuse the main cache (``faults-1.1``, ``faults-1.2``), and no cheaper energy reference is used. The Slurm pass on one small cell is ``todo:flow:slurm``.
   * - 28
     - The SG13G2 switch's energy reference alone takes the planned 15 core-minutes: a transient of two settled edges costs about 8.5 s at typ and 13.6 s at slow_1p08V_125C, about 11.5 core-minutes with the full list at typ and both cap corners.
     - medium
     - The full list runs at typ alone, and the cap, slow and fast corners run fixed lists, about 1 core-minute each for the switch.
     - Not built yet: the switch is ``todo:sg13g2:sampling_switch`` and the slow and fast corners are two ``corner:`` rows. The fixed-list rule that it will take runs today for the cap corners' other cells (``make kit-check``).
