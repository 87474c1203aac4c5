Design review
=============

Two rounds of findings against the plan came before design work. The first round gave eleven, each worked with short ngspice-45 and OpenSTA 3.1.0 runs on this kit before the plan was changed, and the figures in its failing cases are those runs'. The plan carries every fix. The second round gave four cases from reading the plan, which we ran or reasoned through against the built flow. This table keeps each finding with the test or run that covers it. A finding whose part is not built yet says so, and the part stands on ``signoff/pending``.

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
     - ``run-1.2`` to ``run-1.6`` (error lines), ``run-1.10`` (a stale mark), ``run-4.1`` (a 30 µm nfet_01v8 in a real run fails and caches nothing). The MOS ladders and the MOS hold-plate fault are not built yet (``todo:caps:classes``, ``todo:fault:mos_hold_plate``).
   * - 5
     - OpenSTA adds a three-state driver's own 1.5 pF to its net, so the hold plate is counted twice.
     - high
     - Three-state outputs are indexed by total net capacitance from C_Z + 0.5 fF.
     - Not built yet: the switches and ebufn_2 stand on the pending list (``accrue:liberty:accrue_sample_mim/*/present`` and the rows beside it, ``todo:three_state:capacitance``).
   * - 6
     - OpenSTA charges A to Z energy while EN is low, because it takes Z's activity from ``function`` alone.
     - high
     - ``power_top`` annotates Z's activity, and the hand sum uses per-arc event counts.
     - Not built yet (``todo:check:report_power``).
   * - 7
     - The disable arc measured the pull resistor, not the switch.
     - medium
     - An ideal source holds Z, and the delay ends when the switch current falls to 10 %.
     - Not built yet (``todo:three_state:disable``).
   * - 8
     - The process corners carry nominal capacitors, and the plate rows fail at the RC corners.
     - medium
     - Each corner loads the section that signoff loads, plate value rows hold at the tt corners, and the RC corners get rows bounded by the kit's spread.
     - ``kit::section`` maps each corner to its section, and ``run-2.3`` checks that a deck loads the tt section and names every included file. The bit-plate row is limited to the tt corners with its reason. The RC corners and their rows are not built yet (``corner:hh_025C_1v80/present``, ``corner:ll_025C_1v80/present``).
   * - 9
     - The etch bias from the fit alone is ill-conditioned on this kit (a discriminant of exactly zero).
     - high
     - The card-based bias is reported, and the fit-alone estimate never takes the root of a negative number.
     - Not built yet (``todo:caps:width_bias``).
   * - 10
     - The time step traded accuracy against time and memory.
     - medium
     - One options line for every deck, a step cap of 0.1 ns, ``destroy all`` after each point, and a 5 ps sample step in the reference.
     - ``bin/accrue report step`` (``reports/step_tt_025C_1v80.md``); the reference deck ``decks/energy_ref.sp`` samples at 5 ps.
   * - 11
     - signoff's energy comparison (a factor of 1.35) cannot see the load-charge fault on the switches.
     - medium
     - Our independent energy check catches it in the last load interval.
     - Fault ``load_charge_left_in`` with ``bin/accrue check energy`` on the bit buffer and buf_2. The switches are not built yet.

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
     - held for the plan, not built yet
     - ``review-8.3`` simulates ebufn_2 with A high and 3 fF. In ``tclsh tests/all.tcl review.test`` at commit 5c9315c, the planned tables charged 38.4 fJ for one enable event of 22.6 fJ. The rule for the enable tables is in ``doc/method.md``, and the case stands on the pending list as ``miss:test:review-8.3``.
   * - 4
     - The cache key did not cover netlists that a deck includes, so a changed transistor could return old results.
     - held for the plan, fixed
     - Every deck inlines the cell's subcircuit, the kit's and our sized macros' alike, so the key covers it (``run-3.5``).
