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
     - ``run-1.2`` to ``run-1.6`` (error lines), ``run-1.10`` (a stale mark), ``bad-2.3`` and ``cache-4.1`` (a 30 µm nfet_01v8 in a real run fails and caches nothing), ``bad-2.4`` (in ngspice-45 a failed ``reset`` leaves no circuit, so the point prints nothing; the mark catches a rerun of the previous circuit). ``caps-3.5`` to ``caps-3.14`` read the bins from the kit and refuse 20.5 µm before a deck is written, and ``caps-6.2`` runs the nfet ladder to 20 µm. The plan's arrays "using mult" do not hold as written: ``mult=8`` on the kit's subcircuit leaves one gate's capacitance (``review-4.2``, a listed miss), while ``m=8`` gives eight gates (``review-4.3``), so arrays are drawn with ``m=`` or as separate instances. The MOS hold-plate fault draws four separate 13.6 µm pfet gates and is caught by both hold-plate rows (faults ``mos_hold_plate`` and ``mos_hold_plate_variation``).
   * - 5
     - OpenSTA adds a three-state driver's own 1.5 pF to its net, so the hold plate is counted twice.
     - high
     - Three-state outputs are indexed by total net capacitance from C_Z + 0.5 fF.
     - ``tests/three_state.test`` (a first index below C_Z is refused; C_Z of accrue_sample_mim against the plate plus the switch's junctions) and ``tests/three_state_index.test`` (OpenSTA's ``report_net`` and ``report_dcalc`` on hand-written libraries and on the built one: from 0.5 fF of external load to the drive limit every lookup stays on the grid; with no load at all a net sits 0.5 fF under the first index, listed as ``three_state_index-4.2`` and ``-4.4``). signoff 1.6c adds the index to C_Z instead, so its Z items stand on the pending list as 'tool:' rows and ``bin/accrue check energy`` stands in.
   * - 6
     - OpenSTA charges A to Z energy while EN is low, because it takes Z's activity from ``function`` alone.
     - high
     - ``power_top`` annotates Z's activity, and the hand sum uses per-arc event counts.
     - ``bin/accrue check power`` annotates Z's activity from the stimulus and compares ``report_power`` with a hand sum of every edge (``reports/power_tt_025C_1v80.md``, ``tests/check_power.test``). With the enable held every instance is within 0.001 %. With TE_B toggling at duty 0.5, OpenSTA shares Z's activity among ebufn_2's groups by ``when`` probability and comes out 6.3 % under the events' sum, listed as ``miss:power:toggling/u2``. The README gives the annotation rule.
   * - 7
     - The disable arc measured the pull resistor, not the switch.
     - medium
     - An ideal source holds Z, and the delay ends when the switch current falls to 10 %.
     - ``tcl/disable.tcl`` measures the switch current, and ``bin/accrue check disable`` compares it at unseen transitions with a pull resistor toward the hold level extrapolated to zero resistance (``reports/disable_tt_025C_1v80.md``, ``tests/disable.test``). A resistor to the opposite rail gave 1.9 to 13.4 ns at 5 to 80 kΩ, the plate's R·C, against 0.1 ns for the switch.
   * - 8
     - The process corners carry nominal capacitors, and the plate rows fail at the RC corners.
     - medium
     - Each corner loads the section that signoff loads, plate value rows hold at the tt corners, and the RC corners get rows bounded by the kit's spread.
     - ``kit::section`` maps each corner to its section, ``run-2.3`` checks that a deck loads the tt section and names every included file, and ``corners-1.1`` to ``corners-1.5`` compare our model lines with the decks that ``signoff sim`` writes at one corner of each kind. The bit-plate row is limited to the tt corners with its reason. The RC corners and their rows are not built yet (``corner:hh_025C_1v80/present``, ``corner:ll_025C_1v80/present``).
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
