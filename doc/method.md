# Method

We characterise each cell from ngspice runs on the kit's combined models (`libs.tech/combined/sky130.lib.spice`, the section that signoff loads for the corner) and write one Liberty file per corner. This note gives the definition of every figure in that file, the settings that the figures depend on, and the limits of their use. The figures quoted here come from the reports in `reports/`, each of which names the command and commit that made it.

## Decks and runs

Every deck is filled from a template in `decks/` by `tcl/deck.tcl`.

- The title line comes first, then the ngspice version, the `.spiceinit` lines of the worker (`ngbehavior=hsa`, `ng_nomodcheck`, `num_threads=1`) and one line per kit file that the model section includes, with its SHA-256. The cell's subcircuit is written into the deck, both for kit cells and for our sized macros. The cache key is the SHA-256 of the whole deck text, so a changed kit file, simulator, sized plate or transistor changes the key.
- The models are the section of `libs.tech/combined/sky130.lib.spice` that signoff loads for the corner: `tt`, `ss` or `ff` for the process corners, whose resistors and capacitors are nominal, and `hh` or `ll` for the two RC corners, whose transistors are tt. `tests/corners.test` runs `signoff sim` on the bit-plate bench at one corner of each kind and checks that its deck includes the same parameter and model files, in the same order, at the same temperature. A corner that the limits file lacks, or that no section serves, stops the run with its name.
- Every deck carries one options line: `reltol=1e-4 trtol=1 chgtol=1e-17 gmin=1e-15 abstol=1e-15`.
  - `chgtol=1e-17` tightens the truncation-error control on charges of a few fC, which the default of 1e-14 C leaves to large steps across fast edges.
  - `gmin=1e-15` keeps the solver's junction shunts out of the leakage. At the default 1e-12 S they add 1.8 pA for each reverse-biased drain of buf_2, which is most of its leakage. In `signoff run signoff/accrue.toml` at commit 3c0726a, the A low state of buf_2 drew 15.24 pW at signoff's default gmin and 5.531 pW at 1e-15. The leakage states themselves run in `decks/states.sp` at gmin 1e-17, and each must hold within 1 % when gmin is cut to 1e-18, or the run fails. inv_1 with A low draws 0.125 pA at tt, which moved 1.3 % between 1e-15 and 1e-16, and 10.2 fA at ss_n40C_1v60, which moved 1.5 % between 1e-16 and 1e-17 and 0.14 % between 1e-17 and 1e-18 (its levels deck run with `ngspice -b` at each pair of settings, on commit 693c67d).
  - The timing decks tighten `chgtol` to 1e-20, because the 0.1 % probe check asks for 0.9 aC at a 0.5 fF load, which 1e-17 does not resolve, and for 0.28 aC at 0.157 fF, a split of the first load interval of ebufn_2 at tt_100C_1v80. Without the shunt of the timing decks (below), its enable probe at that load and a 23 ps input transition came out 0.25 % short at 1e-19 and within 0.0002 % at 1e-20. With the shunt every probe of the same decks lies within 0.03 % at either setting, so today the shunt alone would let 1e-19 pass, and 1e-20 is kept as the margin (enable decks of `measure::enable_deck` at the twelve input transitions of the committed table, run with `ngspice -b` at both settings with and without `rshunt`, on commit 693c67d). The enable deck of the 49 base-grid points, run alone with `ngspice -b` twice at each setting on the same commit, took 10.1 s at 1e-19 and 11.3 s at 1e-20.
  - Temperature is set by `.temp` in the deck, because `option temp` in the control section does not survive `reset` in ngspice-45.
- A deck loads the models once and runs all its points in one session. Each point sets its parameters with `alterparam`, runs `reset` and an operating point that prints the point's mark (a DC source set to the point's index), then its own analysis, and ends with `destroy all`. A mark that differs from the index means that the point ran another point's circuit. A deck holds at most 400 points unless its caller sets a lower count, and a longer list is refused before any run. Every parameter that a point sets must be declared on a `.param` line of the deck, because ngspice ignores `alterparam` of an unknown name and would run the default.
- Results are printed as `name = value` with `print` at 12 digits and read by name. A missing name, a repeated name, a value that is not a plain number, any line that starts with `Error` or `Warning`, and the lines `could not find a valid modelname`, `circuit not parsed`, `can't find model`, `failed` and `is not available` fail the whole deck with its path and the log line. No failed run is cached.
- A run prints one line per finished deck: its label (cell, corner and kind), its point count, its seconds, `cached` or `run`, and the count of decks queued or running across the whole pool.
- Runs go through a pool of workers (`-j N`, default `nproc`), each in its own folder under `build/run/`, through the launcher prefix `ngspice -b`. The environment variable `ACCRUE_LAUNCHER`, a Tcl list, replaces that prefix, and the deck's file name is added after it.
- The cache key is computed by `sha256sum` through a pipe, because tcllib's SHA-256 in plain Tcl takes about 0.14 s for a 25 kB deck. Every value of a stored result must be a number, and a result with any other value is refused, since the cache would read it back as garbled and run the deck again. Each entry keeps the wall time of the run that stored it.

### One pool

`bin/accrue char` takes any number of cells, and any number of corners (`--corner` given more than once), into one pool. Each cell is measured in a coroutine of its own. Whenever it asks for decks, they join the pool's queue, and the cell waits for its own decks alone, so its next stage (a refinement round, or the enable tables after the levels) is queued as soon as its previous stage ends. A three-state cell runs its data table, its enable table, its disable table and its held leakage side by side, and its hidden power after the two tables. A long switch table therefore overlaps the short tables of the other cells, and the decks of every cell fill the workers together.

- A deck holds up to 49 points, a whole 7 × 7 table. Loading the models takes 8 to 10 s of every deck, while a point takes 0.15 to 1.2 s after it, so fewer and longer decks cut the work, and the pool keeps the cores busy with the other cells meanwhile. Windows carry along a row of rising loads inside a deck, so the cut into decks is fixed by the point order and never by the state of the pool, and a deck's text, key and result do not depend on what else runs.
- A deck that a second caller asks for while it is queued or running runs once, and both get its result (the MIM ladder that the C-V stage and the capacitor stage both size from).
- A deck that fails stops the pool: no queued deck starts, the running decks end and are stored, and the command fails with the first failure. `bin/accrue char` removes the corners' written libraries and the cells' earlier results before it starts, so a failed run leaves no library behind, while every deck that ended stays in the cache for the next run.
- `bin/accrue char` prints a line per cell when the cell is done, with the decks left across the pool, and at the end the decks run, their deck seconds, the wall time, the workers and the busy share (deck seconds over wall time times workers). Where `bin/step` times the run (CI sets `ACCRUE_STEPS`), each call adds the same figures to `build/ci/pools.tsv` under its step, so that the characterisation and the second kit's three calls are reported apart.
- `bin/accrue caps` runs the C-V stage and the capacitor stage in one pool, and `bin/accrue check` runs the checks it is given in one pool, each printing its items before any failure is raised.
- signoff plants each fault in a copy of the project with its build, so a fault build or command reads the main build's cache and runs only the decks whose text the patch changes (`faults-1.1` and `faults-1.2`).

The maximum time step is capped at 0.1 ns in every transient. Without the cap, the trapezoidal rule rings in the branch currents over long flat tails, and the settling test on charge below never passes. `reports/step_tt_025C_1v80.md` compares one fast point of buf_2 with a 0.1 ps step cap.

accrue_sample_pmos is integrated by Gear's method (`set method gear` in its cell file) with the step cap halved to 0.05 ns, because Gear's second-order error constant (2/9) is larger than the trapezoidal rule's (1/12). By the trapezoidal rule at chgtol 1e-19, an A-to-Z deck of its grid stops with "timestep too small" on the probe's current at the last time point of its window (246.01 ns), and again at the end of each doubled window (`tclsh bin/accrue char -j 2 accrue_sample_pmos` with the cell's method line taken out, in a copy of commit 5177c50). `reports/step_tt_025C_1v80.md` runs one point of accrue_sample_mim, the same switch on a MIM plate, both ways: Gear at 0.05 ns and the trapezoidal rule at 0.1 ns agree within 0.063 ps of delay, 0.33 ps of slew and 0.017 fJ of energy. Every other cell keeps the trapezoidal rule, and `tests/sample_pmos.test` checks the options of both kinds. The independent energy run integrates this cell by Gear as well, at abstol 1e-14 A instead of 1e-15 A. Its fixed 1 ps step gives Z a companion conductance C/h of 1.4 to 1.8 S, so once the switch opens Z's current scatters by about 1e-15 A between samples, and at abstol 1e-15 A Newton's test fails there by either method until the step falls to 1.25e-24 s, where ngspice names A's source (the EN-to-Z point at 14.8 ps and 0.367 pF at tt_025C_1v80 run alone with `ngspice -b`, by Gear and by the trapezoidal rule, on commit 693c67d). `tests/sample_pmos.test` runs that deck at 0.367 pF, where it stops at 1e-15 A, and at 1.16 fF, where it runs at both settings and the supplied charge of each half moves by at most 0.1 aC (0.2 aJ at 1.8 V).

## Capacitor stage

One stage (`tcl/caps.tcl`, with the C–V and hold plates in `tcl/cv.tcl`) serves both kits. The device classes with their ladders, bin rules and cards, the plates that no cell draws yet, the hold-plate rows and the documents' own sections come from the kit's adapter (`kits/sky130.tcl`, `kits/sg13g2.tcl`), and no file of `tcl/` names a cell or a device of either kit (`kit_names-1.2`). `bin/accrue caps` with the kit's sizing corner among its corners fits the classes, sizes the plates, runs the C–V and hold plates, writes `build/cells` and writes the kit's report over every corner given (`reports/caps.md`, `reports/caps_sg13g2.md`). At every corner given it measures each class's ladder and fit, the card that the device loads, the drawn plates and the playback of each fit. `bin/accrue check caps` judges what it wrote: the sized plates against their targets, each drawn plate against its card within 0.1 %, each term's ratio to the sizing corner against the card's within 0.5 % and each fit's constant within 0.01 fF of the card's, the playback and the hold plates.

sky130's classes:

| class | device | driven terminal | other terminal | DC bias | ladder (µm) |
|---|---|---|---|---|---|
| cap_mim_m3_1 | sky130_fd_pr__cap_mim_m3_1 | top plate | bottom plate | 0 V | 1, 2, 5, 10, 20, 30 |
| cap_mim_m3_2 | sky130_fd_pr__cap_mim_m3_2 | top plate | bottom plate | 0 V | 1, 2, 5, 10, 20, 30 |
| nfet_gate | sky130_fd_pr__nfet_01v8 | gate | source, drain and body | 1.8 V | 1, 2, 5, 10, 15, 20 |
| pfet_gate | sky130_fd_pr__pfet_01v8 | gate | source, drain and n-well | 0.9 V | 1, 2, 5, 10, 15, 20 |

- Capacitance is measured by the AC-current method: 1 V AC at 1 MHz on the DC bias, C = |I|/(2πf), with Re(I)/Im(I) printed beside it. Each class runs in one session.
- MOS sides are checked against the kit's model bins, read from the corner's model files, before a deck is written. The bins end at a gate length of 20.2 µm, so 20 µm passes and 20.5 µm is refused. A larger MOS plate is an array of in-bin squares, drawn as separate instances or with the instance multiplier `m=`. The parameter `mult=` on these subcircuits does not multiply the capacitance in ngspice-45: one 5 µm nfet gate gives 197.78 fF with `mult=8` as without it, and eight times that with `m=8` (`review-4.2`, `review-4.3`).
- Each class is fitted to C = area·s² + edge·s + const by least squares, with every residual. The documents' three-plate solve is printed beside it (1, 10 and 20 µm for MIM as in "Lab 02: How big is a picofarad?", Part 2; 10, 15 and 20 µm for MOS, which share one model bin).
- A plate is sized by inverting the fit (positive root) and simulated again. It must land within 0.1 % of its target.
- The width bias is d = (4·cp − edge)/(2·area), with cp the perimeter density of the card that the device loads. A second estimate solves area·d² + edge·d + const = 0 from the fit alone. Where the discriminant lies within three standard deviations of zero, propagated from the fit's covariance, the double root −edge/(2·area) is given, and no root of a negative number is taken. On the combined models the discriminant is zero up to rounding, because their MIM card is 2·(s + 0.15)² fF with no perimeter term.
- The documents' MIM figures (camimc, cpmimc, m3_dw, the 30 µm plate and the three-term fit) are recomputed on both model trees, in a section that the sky130 adapter adds to the report. They reproduce on `libs.tech/ngspice`, the tree that the documents used, and not on `libs.tech/combined`, which signoff and our Liberty use (1818.045 fF against 1819.782 fF at 30 µm). The report gives each figure side by side.
- The fitted C(s) of every class is played back in ngspice as an ideal capacitor beside the device at sides that the fit never saw (3, 7.5 and 25 µm for MIM, 3, 7.5 and 17 µm for MOS), within 0.1 %. This is the model that neither OpenSTA nor Yosys reads.

### MOS C–V and hold plates

- The nfet_01v8 and pfet_01v8 gates of 10 × 10 µm are swept from 0 to 1.8 V in 100 mV steps (19 points) by the same AC method. The plateau is reported against Cox·A, with Cox = ε0·εr/toxe and toxe and εr (epsrox, 3.9) read by `showmod` from the model that ngspice bound to the device.
- The hold-plate rows of "Holdcap: a filter capacitor whose value follows the signal voltage (design exercise)" are measured as −Im(I)/(2πf) at 1 kHz: the value at 0.9 V must be within 3 % of 1.5 pF, and (largest C − smallest C)/C(0.9 V) over 13 levels from 0.3 to 1.5 V must be at most 1 %. The MIM hold plate must meet both. The pfet plate of accrue_sample_pmos, sized to 1.5 pF at 0.9 V from the pfet_gate fit (one 13.72 µm square gate, inside the bin of L from 8 to 20.2 µm), meets the first, and its variation (18.4 % at 25 °C) is reported, not judged.
- The C–V table of each MOS class is played back as an ideal capacitor whose value is the table read by a not-a-knot cubic spline, at biases the table never saw, within 0.1 %. The pfet table misses at 0.05 V and 0.35 V, because the pfet curve bends sharply at 0.30 V, and both points stand on `signoff/pending` with their measured errors.
- A miss of the playback that has a `miss:caps:` row on `signoff/pending` is printed as listed. Any other miss, and a row of a corner or class that the check judged under which nothing misses, fails the check. The fit playback of the pfet gate misses at 3 µm at every sky130 corner, where the small gates fall in other model bins, and each corner's miss stands on the list; `make corners` judges the capacitor figures of the corners outside tt, and CI those of tt.

### Decap strip

accrue_decap_nmos is eight separate nfet_01v8 gates of 5 × 5 µm on VPWR, with source, drain and body on VGND. Its Liberty cell carries only `pg_pin` groups, area and leakage. Its capacitance at 1.8 V is measured by the AC method from VPWR to VGND, and its leakage at a DC operating point. The nfet_01v8 models carry no gate current (`igcmod` and `igbmod` are 0) and every junction sits at 0 V, so the simulated leakage is nil. It is no bound on silicon, where gate tunnelling adds current. The area is 8·(5 + 0.79)² µm², where 0.79 µm is how much the kit's decap_3 to decap_12 cells exceed their gate length in width. Signoff runs `benches/decap.sp` at every corner with VPWR at 1.8 V and holds the capacitance within 1 % of our figure and the leakage under 1 fW.

## Timing and energy

Each arc runs in `decks/arc.sp`. The input is a straight ramp whose 20–80 % time is the table's input transition, so the full ramp lasts the transition divided by 0.6. The input rises at 10 ps and falls one window later, so each point is a rise and fall pair.

| figure | definition |
|---|---|
| delay | input at 50 % to output at 50 % |
| transition | output from 20 % to 80 % (rising) or 80 % to 20 % (falling) |
| internal energy | VDD·(Q_VPWR + Q_VPB − Q_load⁺), less the leakage energy of the window |
| leakage power | VDD·(I_VPWR + I_VPB) at a DC operating point of the state |
| pin capacitance | charge from the input source over the swing, Q/VDD, the mean over the base grid |

- Q_VPWR and Q_VPB are the charges that the two supplies at VDD deliver over the half window. Q_load⁺ is the positive part of the charge through a 0 V probe that returns the external load to ground. It must equal C_load·VDD within 0.1 % on the edge where the output rises and be nil on the other edge, or the point fails.
- `rise_power` is the energy of the transition whose output rises, which is supply energy less the load's C·VDD². `fall_power` is the supply energy of the falling output. Their sum is the supply energy of a cycle less the load's C·VDD², which is what OpenSTA adds to its own switching power. The kit's tables split the load's energy between the two edges instead, so single edges differ from the kit's while the sums agree.
- Leakage is subtracted per state. The state before the edge leaks until the input crosses 50 %, and the state after it leaks for the rest of the window. Both currents come from DC operating points of the same netlist in `decks/states.sp`.
- The window starts at the ramp and must end with every output and internal node within 0.1 % of VDD of its DC level in the new state, and with the supply charge over the last half of the window, less the new state's leakage, under 0.05 fC. An unsettled point doubles its window, at most six times, and then fails. The window carries over along a row of rising loads, and elsewhere starts from an estimate that grows with the load.
- The signed charges of all sources and the probe over the pair must close within a quarter of the energy bound divided by VDD (0.28 fC where the bound is 2 fJ).

A leakage state is written with `when` ("!A" and "A"), and `cell_leakage_power` is the mean of the states.

## Three-state outputs

ebufn_2, accrue_sample_mim and accrue_sample_pmos drive Z through a switch that the enable pin opens (TE_B high, EN low). Their tables follow the way OpenSTA reads a three-state driver, which adds the driver's own pin capacitance to its net.

- C_Z is Z's capacitance with the switch off: Z is driven by an ideal ramp from 0 to VDD, and C_Z is the ramp source's charge over the swing. It is written as Z's `capacitance`, a single value, because OpenSTA takes the rise or fall value where they differ and the lookups then leave the grid. accrue_sample_mim has 1501.45 fF (the 1500 fF plate and 1.4 fF of the switch's junctions), ebufn_2 2.85 fF. accrue_sample_pmos has 1418.06 fF: its pfet plate gives 1500 fF at 0.9 V but less near 0 V, and C_Z is the charge over the whole swing. `tests/sample_pmos.test` checks it against Simpson's rule on the plate's own C–V from 0 to 1.8 V in 50 mV steps.
- Z's tables are indexed by total net capacitance. Index 2 is C_Z plus an external load, with no load at the first index and, after it, the loads of the ordinary grid from its second point (spaced by ratio from 0.5 fF) to the drive limit. The first index is therefore C_Z itself, the net of a Z with nothing on it. The points of that column run in decks of their own with neither an external capacitor nor a probe, because a 0 F capacitor behind the 0 V probe stops Gear's step at the input's corners on accrue_sample_pmos. C_Z is rounded to seven digits before the index is built, so that the written capacitance and the first index are the same number. A table whose first index lies below C_Z is refused. `max_capacitance` on Z is the last index.
- On a rising Z the internal energy subtracts the whole net's charge, C_Z·VDD plus the external probe's positive charge. The hold plate's C·VDD² then appears once, as the switching power that OpenSTA computes for the net from its total capacitance. A user who adds the plate's energy by hand counts it twice.
- A to Z is timed with the switch on. The enable arc (`three_state_enable`) starts from Z at the opposite rail, set by `.ic`, with A at the level that Z goes to: `cell_rise` with A high and `cell_fall` with A low. Its power groups carry `when` on A.
- The disable arc (`three_state_disable`) holds Z with an ideal source 10 % of the swing away from its driven level, through a 0 V sense. A second copy of the cell has Z held at its driven level, where the switch carries no current, so its sense takes only what the enable edge couples into Z through gate overlap and the switch's inner nodes. The switch current is the first sense current less the second. The delay runs from the enable pin at 50 % to the first time the switch current falls to 10 % of its on value, so it depends neither on the plate and the load nor on the coupling (at no load and at 0.5 pF the delays agree within 0.05 ps, `disable-9.2`). The first crossing is taken because charge left on a node inside the switch, such as ebufn_2's node between its two pull-up pfets, drains through Z after the switch has opened and can lift the current back over the level for a few picoseconds. The table is indexed by the enable pin's input transition only. `cell_rise` is the 0-to-Z transition and `cell_fall` the 1-to-Z transition, as OpenSTA reads them. Z does not move when the switch opens, so the transitions are written as zero.
- Without the rail copy the coupling moves the delay by more than the bound. On ebufn_2 the sense current alone crossed 10 % of its on current near the end of TE_B's ramp at some input transitions and well inside it at others, so its crossing jumped between input transitions of 0.045 and 0.088 ns, and the 1-to-Z table missed its midpoint at 0.0705 ns by 21.4 ps (`bin/accrue char` at commit 0aaa400). `disable-9.5` runs a switch of known turn-off with 1 fF from its enable pin to Z: the sense current alone misses the known delay by 6 to 61 ps, and the switch current less the rail copy's meets it within 0.05 ps (`tclsh tests/all.tcl disable.test` at commit 1b7946c).
- ebufn_2's 1-to-Z delay is negative from about 0.1 ns of input transition on (the table in `lib/accrue_tt_025C_1v80.lib`), because its switch current falls to 10 % of its on value before TE_B reaches 50 %.
- Leakage with the switch on comes from DC operating points. With the switch off, Z holds its sampled level, which a DC operating point cannot keep on a floating node. Each such state runs as a transient from `.ic` values (Z and every internal node at their held levels), and its leakage is VDD·(I_VPWR + I_VPB) averaged over the last half of the window. The window starts at 10 ns and doubles, at most six times, until the averages of the third and last quarters agree within 1 % (or 1 fA), and Z must move less than 0.1 % of VDD over it. A `when` string can name only pins, so each switch-off state is written once per A level, as the mean of its Z-low and Z-high runs, as the kit's ebufn_2 writes four states over A and TE_B. `cell_leakage_power` is the mean of the written states. accrue_sample_mim with A high and Z low draws 859 pW, of which 477 pA flows through the open switch into the plate, so a held sample moves about 0.3 V in a millisecond.
- Hidden power is written on input pins whose edges leave Z where it is: A with the switch off (`!EN` on accrue_sample_mim, `TE_B` on ebufn_2) and the enable pin with Z already at A's level (`A` and `!A`), one table per pin and condition, indexed by the input's transition. It runs in `decks/hidden.sp` with Z held at its level by a source, because a floating Z on ebufn_2's own 2.85 fF is pulled past the rail by the edge. The energy is supply energy less the leakage of the states before and after, and the input source's charge is not counted, because the pin's own C·V² is switching power on the input net. A's table is the mean of Z held low and held high (0.06 fJ apart on accrue_sample_mim, 2.59 fJ on ebufn_2). The kit writes no hidden power on buf_2 or inv_1, and neither do we.
- OpenSTA charges an input's hidden power on every toggle, whatever the output does. Each enable and disable table is therefore the event's energy less the enable pin's hidden energy at the same edge, transition and A level, and the disable tables come out close to zero. On ebufn_2 with A high and 3 fF, the two tables sum to 11.453 fJ against 11.448 fJ for one simulated enable event (`review-8.3`).
- Each Verilog model uses the six-delay form for the enable pin, `(EN => Z) = (0-to-1, 1-to-0, 0-to-Z, Z-to-1, 1-to-Z, Z-to-0)`, from the enable and disable tables.

signoff 1.6c places each index-2 value on Z as an external capacitor beside the cell's netlist, which already holds C_Z, so it simulates C_Z plus the index where OpenSTA reads the index as the whole net. Its delays, slews and energies for Z therefore differ from ours (about a factor of two on accrue_sample_mim). The items stand on `signoff/pending` as 'tool:' rows, and our own check at unseen points stands in for them. In the same way, signoff's logic check pulls the floating Z with a fixed charge that cannot move a 1.5 pF plate to a rail.

## Grids

Index 1 starts from the kit's seven input transitions, 0.01 to 1.5 ns. Index 2 is the net that OpenSTA sees, and its first value is the bare output: 0 pF for a two-state output, whose pin adds nothing to its net, and C_Z for a three-state output. The other six are loads spaced by ratio from 0.5 fF to the cell's drive limit (0.32 pF for buf_2, 0.30 pF for accrue_bitcap_buf, whose own 20 fF plate takes the rest), from the second of seven on, so the bare output takes the place of the first and the grid gains no column. OpenSTA extrapolates below a table's first index without a word: from a first index of 0.5 fF, inv_1's rise slew at 0.284 ns and 0.1 fF came out 5.25 % above a direct run. The bare point runs at 0 F in its row of the loaded deck, and only a cell whose transients stop there (`bare_alone`) runs its bare column in decks of its own, with no load capacitor and no probe. After the base grid, the midpoint of every interval in both axes is simulated. Where a straight line between the ends misses the midpoint by more than 2.5 % or 1 ps (1 fJ for energy), the interval is split, and the check repeats on the new intervals. When an axis has no room for every split, the intervals that miss worst are split first. An axis stops at 16 points, and a table that still misses is left out of the library and listed by name. The limit is sized for the largest table at tt. inv_1's falling delay bends with load at slow inputs, and with 12 loads its midpoint at 1.5 ns and 0.124 pF lay 30.2 ps off its line against an allowance of 30.0 ps (`bin/accrue char` at commit 0aaa400). Its table now has 11 input transitions and 15 loads (`bin/accrue char` at commit 1b7946c). The disable tables follow the same rule and limit on their one axis.

`make lib` grows the grids by this rule, and the committed `lib/accrue_tt_025C_1v80.lib` carries them. `make test`, and so CI, writes the library afresh on the committed grids (`bin/accrue char --grids LIB`): each table runs the committed index values and one round of midpoints, and a midpoint that would need a split fails the run with the table and its interval. CI thus runs no refinement rounds, and a change that moves a table past its grid must be followed by `make lib` and a new committed library.

## Liberty and Verilog

- The header's units, thresholds, `nom_*` values, operating conditions and `voltage_map` are read from the kit's Liberty of the same corner and must match our thresholds (50 % delay, 20–80 % slew) and the corner's voltage and temperature.
- Templates are named by their size (`del_1_9_7`, `pwr_1_9_7`), energy is in pJ, capacitance in pF, time in ns and leakage in nW. The file is written to a temporary name and renamed.
- The area of a kit cell is its LEF area. The area of accrue_bitcap_buf and accrue_sample_mim is the larger of the driver's LEF area and the footprint of the plate's met3 bottom plate (side plus 0.14 µm each way), because a MIM plate is placed over the driver. A MOS plate takes the silicon beside the driver, so accrue_sample_pmos takes the driver's LEF area plus its gate grown by 0.79 µm in width and length, the decap strip's margin: 5.0048 + (13.723 + 0.79)² = 215.633 µm².
- Each Verilog model in `build/verilog` is copied from `cells/` with every specify delay set to one table entry: the third input transition and the fourth load of the arc's `cell_rise` and `cell_fall`. Over several corners each delay is a min:typ:max triplet: the least and greatest of that entry over every corner's library and tt_025C_1v80's, so each value lies inside the range of its own corner's table. signoff holds a delay to the range of the tables of every corner together, so a single tt value would pass it too, but a simulator that picks the min or the max then runs a corner's own delay. `bin/accrue verilog` writes the models from every corner's library, the one built where there is one and else the committed one.

## Corners

Besides tt_025C_1v80 the libraries of tt_100C_1v80, ss_100C_1v60, ss_n40C_1v60, ff_100C_1v95, ff_n40C_1v95 and the two RC corners hh_025C_1v80 and ll_025C_1v80 are committed as `lib/accrue_CORNER.lib`. `make corners` writes them: the drawn plates measured at every corner, every cell characterised at every corner in one pool, each library written from the kit's Liberty header of the same corner, the Verilog models over every corner, the full lists of unseen points checked (`reports/energy_CORNER.md`, `reports/disable_CORNER.md`, `reports/path_CORNER.md`, `reports/map_CORNER.md`) and `reports/corners.md`.

- The plates are sized and drawn at tt_025C_1v80 alone, and `cells/sized/` holds that geometry for every corner, as a layout would. At another corner `bin/accrue caps` only measures: each class's ladder, fit, card and playback, the C–V of the MOS gates, the bit plate and the hold plates as drawn, and the plates that no cell draws yet at the sides sized at tt_025C_1v80. The combined models' ss and ff sections carry nominal capacitors and the MIM card has no temperature term, so the MIM plates keep 20 and 1500 fF at every process and temperature corner, while the pfet hold plate moves (`reports/corners.md`).
- The RC corners load the sections hh and ll, tt transistors at 25 °C and 1.80 V with resistors and capacitors high or low. The kit ships no Liberty for them, so they take tt_025C_1v80's header under their own library and operating-condition names, and signoff compares their kit cells with the kit's tt tables. Only the MIM plates move there: the bit plate reads 23.66 and 16.75 fF and the MIM hold plate 1684.1 and 1325.8 fF (`reports/corners.md`, `tclsh bin/accrue report corners` on commit aa50bfe), and their rows hold each within 1 % of the card's value for the drawn side. The kit cells and the MOS plate hold no R or C device, so their transients at hh and ll give tt's figures to every digit (`corners-7.1`, `corners-7.2`).
- Each deck sets the corner's temperature with `.temp` and its supply with the `vdd` parameter, and `tests/corners.test` runs a session of two points, the second after `alterparam` and `reset`, whose currents must both follow the corner's temperature and supply.
- A table that misses at one corner is left out of that corner's library and listed as `arc:CELL/CORNER/RELATED-PIN/TABLE`, and a cell left out at a corner as `accrue:liberty:CELL/CORNER/present`.
- CI writes tt afresh and judges the committed libraries of the other corners as they are: signoff simulates them again, and `bin/accrue check energy path disable map --committed --fixed` runs our own checks on a fixed list of unseen points in each, the last interval of every table in both axes and, at the last input transition, a point inside the first load interval. Its reports go to `build/reports/`, so the committed reports keep the full lists.
- On a three-state output the capacitance measurement takes off the current that the ramp source carries at the end of each hold, the hold before the ramp's midpoint and the hold after it, as the arcs take off their states' leakage. On ebufn_2 at 100 °C that current is not steady leakage but an inner node (a_392_47# with A low, a_320_309# with A high) still settling through the pass transistors. At ss_100C_1v60 it is 12.3 and 18.1 nA, where the operating points give 4.4 and 0.8 pA, and the take-off removes 0.049 and 0.071 fC a hold. Without it, 0.055 fC flows in the second half of the low hold with A high, past the 0.05 fC bound, and the run stops (`tclsh bin/accrue char --corner ss_100C_1v60 sky130_fd_sc_hd__ebufn_2` on commit 693c67d with the take-off set to zero in `measure::z_capacitance`). At tt_100C_1v80 the run passes either way, and C_Z moves from 2.993261 fF with the take-off to 3.008306 fF without it.
- The timing transients carry a shunt of 1e15 Ω from every node to ground (`rshunt`). Without it, at chgtol 1e-20, an enable point of ebufn_2 at ss_100C_1v60 (87.8 ps, 49.9 fF, A low) stopped with "timestep too small" on the probe at 2.54 ns, and its deck runs whole with the shunt (`tclsh bin/accrue char --corner ss_100C_1v60 sky130_fd_sc_hd__ebufn_2` with `rshunt` taken out of `measure::options`, in a copy of commit 693c67d, and that deck run again with `ngspice -b` with the shunt). It draws 1.8 fA from a node at 1.8 V, a few zC over the longest window.
- accrue_sample_pmos's transients converge on currents to 1e-13 A and keep chgtol at 1e-19 C (its cell file sets `abstol` and `chgtol`). By Gear at 1e-20 C its hidden-power deck on A with Z held at 1.6 V stopped with "timestep too small" on Z's source at ss_100C_1v60, where 1e-19 C runs. Without the shunt, at ss_100C_1v60, its A-to-Z point at 1.5 ns and 0.5 pF stopped on the probe at A's falling edge at abstol 1e-15 A, and the point at 10 ps and 1.58 fF did so at 1e-14 A. With the shunt, other points of the same grid stop the same way at both settings. At tt_100C_1v80 a point at 10 ps and 104 fF did so at 1e-13 A without the shunt. Every such stop asked for a step of 6.25e-23 s, a few times the spacing of doubles at 234 ns. At ss_n40C_1v60 the disable deck stopped at 22.5 fs in every point at 1e-15 A, with a shunt added on the sense of the copy held at 0 V, and it runs at 1e-14 and 1e-13 A. Run at 1e-15 and 1e-13 A without the shunt, the ss_100C_1v60 deck's other 41 points moved by at most 0.06 ps and 2 aC, and the delays of the disable deck there did not move at 1e-15, 1e-14 or 1e-13 A (`tclsh bin/accrue char` with the cell's `abstol` or `chgtol` line, or `rshunt`, taken out, in copies of commit 693c67d, and the decks of those runs run with `ngspice -b`).
- At ss_n40C_1v60 accrue_sample_pmos runs with every setting of this list in place, its grid keeps the seven base input transitions, and the cell is in the library (`tclsh bin/accrue char --corner ss_n40C_1v60 accrue_sample_pmos` on commit 693c67d). An earlier run on a tree without these settings stopped on a split point at 16.5 ps and 1.58 fF, but that point now runs with abstol at 1e-15 A, with or without the shunt. Without the shunt at 1e-13 A the 500 fF point of its row stopped once on the probe at 254 ns (the row's deck run with `ngspice -b` at each setting, on commit 693c67d). With both abstol and the shunt taken out, the cell's bare EN-to-Z deck stops at 1.25 fs on the plate's drain before any split runs.
- accrue_sample_mim's transients converge on currents to 1e-13 A as well (its cell file sets `abstol`). At abstol 1e-15 A, with the shunt in place, its EN-to-Z points at hh_025C_1v80 with Z starting at 1.8 V and 104 fF of load stopped with "timestep too small" on EN's source at 58 fs by the trapezoidal rule, at every input transition and at chgtol 1e-19 or 1e-20 C. Without the shunt they ran. At 1e-13 A they run, and against a run by Gear the 84 points of the two decks agree within 0.005 % in delay, 0.015 % in slew and 0.12 % (2.6 aC) in supplied charge (`tclsh bin/accrue char --corner hh_025C_1v80 accrue_sample_mim` with the cell's abstol line taken out, in a copy of commit 693c67d, and its two enable decks run again with `ngspice -b`). Its energy reference and disable check run at abstol 1e-14 A by the trapezoidal rule: at ss_n40C_1v60 its EN-to-Z reference at 14.8 ps and 0.367 pF stopped at 477 ns on the probe at 1e-15 A, the same arithmetic floor of a large Z node that the pfet switch meets.

## Own checks

| check | method | bound |
|---|---|---|
| independent energy run | `decks/energy_ref.sp`, one transient per unseen point in decks of at most two transients, spread over the pool, supply and load currents written by `wrdata` every 5 ps (or a twentieth of the ramp where that is shorter) and integrated in Tcl; states from the library's `when` strings; on a three-state output the external load is the index less C_Z, and a rising Z subtracts the whole net's charge; hidden power at unseen transitions with Z held by a source, and each enable event against its table plus the enable pin's hidden power; the leakage taken off a window where Z floats is the check's own leakage run at the level that Z holds, because the library's held state is the mean of Z low and high, which at tt_100C_1v80 took 2.1 to 2.6 fJ too much off the MIM switch's disable events with A high, so that all 9 of them missed (the check of accrue_sample_mim on `lib/accrue_tt_100C_1v80.lib` with `check_energy::states_at` returning the library's states, on commit 693c67d) | worse of 5 % or 2 fJ per transition; 5 % or 2 ps for delay and slew |
| leakage per state | `decks/leakage_ref.sp`, a 40 ns transient per written state with its inputs from the `when` string, Z set by `.ic` at both levels for the held states, averaged by `meas`; a point whose last two quarters differ by more than 1 % runs again, a driven state on twice the window and a held state on half, at most three times | worse of 5 % or 0.05 pW |
| unseen points | the first, a middle and the last interval of each axis, at 0.37 and 0.61 of the interval, which no halving reaches | as above |
| disable delay | a pull resistor toward the hold level at 1 to 4 units (one unit gives R·C of 0.5 ps, between 1 and 25 Ω), each beside a rail copy pulled toward the driven level through the same resistor; delay to the first time Z's offset less the rail copy's falls to 10 %, extrapolated to zero resistance by a line or a quadratic, at unseen input transitions; the offset (50 µV to a few mV) is measured on Z less the hold level, because ngspice's `meas` keeps seven digits, 1 µV on Z itself | 5 % or 2 ps |
| report_power | OpenSTA's `report_power` on `tests/cases/power_top.v` against a Tcl hand sum: each edge of the stimulus with its own table, interpolated at its input transition and total net capacitance, plus hidden power, leakage per state and 0.5·C·VDD² per net edge; Z's activity annotated; one case with the enable toggling at duty 0.5 | 0.5 % per instance and in total |
| mapping | Yosys maps `tests/cases/cdac_slice.v` with the kit's Liberty for logic and our library read with `-lib`; `techmap` places accrue_sample_mim and `insbuf` accrue_bitcap_buf | no error or library warning, our cells present, no internal cell left |
| timed path | an input ramp into buf_2, then accrue_bitcap_buf, then a load, simulated whole against OpenSTA's path delay; each edge has the ramp plus 10 ns to settle within 0.1 % of VDD before the next (with the ramp plus 4 ns, Y of the 150 fF path stood at 1.586991 of 1.6 V at ss_n40C_1v60 after a 0.07 ns input, `tclsh bin/accrue check path --corner ss_n40C_1v60 --committed` with `check_path::settle` at 4e-9, in a copy of commit 693c67d), and a path that has not settled fails | 10 % |
| plate | the sized plate simulated again | 0.1 % |

A resistor that pulls Z to the opposite rail measures mostly its own R·C with the plate (1.9 to 13.4 ns at 5 to 80 kΩ, against 0.1 ns for the switch), so the second method pulls toward the hold level with resistors of a few ohms. The unit's lag is kept at 0.5 ps because a longer one blurs ebufn_2's turn-off into the charge that drains from its inner node through Z about 10 ps later, and its pull delays then jump with R. A rail copy of accrue_sample_pmos pulled to VDD through 1 Ω stops at its first step at abstol 1e-15 A (`sample_pmos-6.2`), so the check runs that cell, like the energy reference, by Gear at abstol 1e-14 A, and accrue_sample_mim by the trapezoidal rule at 1e-14 A. Its disable tables run by Gear at its own abstol of 1e-13 A, as its other decks do. `reports/energy_tt_025C_1v80.md`, `reports/disable_tt_025C_1v80.md` and `reports/path_tt_025C_1v80.md` hold the latest figures. `tests/figures.test` compares one point of each figure that signoff does not simulate again with a second simulation or a hand sum: the bit buffer's energy against the kit buffer's at 20 fF more plus the plate's C·VDD², the pin capacitance against the mean of an AC sweep over the swing, and one leakage state against a DC sweep.

## Bad input

Every bad input stops the command with an error that names the file at fault, and its line where there is one. On the command line the message follows `accrue: ` on stderr and the exit status is 1. Nothing is cached and no library is written, because a cache entry is stored only after its log has been read whole and its marks checked, and `bin/accrue lib` reads only what a finished `char` wrote. A simulator error names the deck in its worker folder (`build/run/PID/wNN/deck.sp`), which is kept after a failure, and the line of `out.log` beside it. `tests/bad_input.test` holds one test for each case below, except the unknown corner (`tests/corners.test`), the deck writer's two cases (`tests/deck.test`) and the netlist cut short (`tests/measure.test`).

| case | stopped by | message |
|---|---|---|
| missing kit file | the include walk of the model section, before any deck is written | `PATH:LINE: missing kit file PATH (section tt)`, naming the include line |
| unknown corner | the limits file reader | `unknown corner 'NAME': signoff/accrue.limits.toml has no such [[corner]]` |
| point parameter that the deck does not declare | the deck writer | `TEMPLATE: point p1 sets 'NAME', which no .param line of the deck declares` |
| sweep over its point limit | the deck writer, before any run | `TEMPLATE: N points, over the limit of M a deck` |
| unknown cell | the cell description reader | `unknown cell 'NAME': no PATH` |
| garbled netlist (a line break lost after the `.subckt` line) | the netlist check | `PATH:LINE: ports '...' differ from the description's '...'` |
| port list that differs from the cell description, for our netlists and the kit's | the netlist check | `PATH:LINE: ports '...' differ from the description's '...'` |
| netlist cut short before `.ends` | the netlist check | `PATH:LINE: subcircuit NAME has no .ends` |
| characterisation file missing, garbled or of another cell | the library writer | `no characterisation PATH: run 'accrue char' first`, `PATH: garbled characterisation (...)` or `PATH: holds the cell 'X', not Y` |
| `failed` measure | its log line | `DECK: ngspice: meas ... failed! (log line N)` |
| non-numeric value | the value reader | `DECK: NAME = -inf is not a number (log line N)` |
| model-bin error | its log line | `DECK: ngspice: could not find a valid modelname (log line N)` |
| stale value after a failed `reset` | the bin error line, then the point's missing values, then its mark | `DECK: ngspice printed no value for NAME` or `DECK: point p2 ran the circuit of point 1 (a failed reset)` |
| ngspice killed part way | the worker's exit | `DECK: ngspice was killed (SIGKILL)` |
| any other non-zero exit | the worker's exit | `DECK: ngspice exited with status N (log line K: TEXT)` |
| `ACCRUE_LAUNCHER` that is not a Tcl list | the runner, before any worker starts | `ACCRUE_LAUNCHER is not a Tcl list: VALUE` |
| ngspice, or the launcher's program, off the PATH | the tool check when a deck is written and before any worker starts | `NAME is not on the PATH` |
| sta off the PATH | the tool check before OpenSTA runs | `sta is not on the PATH` |
| yosys off the PATH | the tool check before `bin/accrue check map` runs Yosys | `yosys is not on the PATH` |

In ngspice 45 a failed `reset` leaves no circuit at all, so the point prints nothing and the missing names fail the deck even where the error line is not recognised. The mark is kept for a simulator that runs the previous circuit again, which would otherwise pass the previous point's values as its own.

## Limits of use

- OpenSTA's `report_power` takes each output power group's energy as the mean of its rise and fall tables times the output's activity, and shares that activity among the groups by the related pin's activity and the probability of the group's `when`. Where the enable toggles, it therefore weights A to Z against EN to Z by probabilities and not by the events that happened. In `bin/accrue check power` with TE_B toggling at duty 0.5, ebufn_2 came out 6.3 % under the hand sum of its events, and the case stands on `signoff/pending`. Z's activity must be annotated in any case, because OpenSTA propagates it from `function` alone (README).

- The bit buffer's energy holds only where the plate's other side sits at a fixed voltage. In a DAC whose top plate floats during conversion, a driver sees its plate in series with the others, drivers that switch together leave their plates uncharged, and drivers that hold a level exchange charge with no event of their own. `reports/top_plate_tt_025C_1v80.md` gives four such cases from one array simulation. In `bin/accrue report top-plate` at commit 5c9315c, one bit rising onto a floating plate shared with three low bits drew 57.2 fJ, against 73.6 fJ with the plate held, and four bits rising together drew 7.9 fJ each. The library carries this caveat in a comment on the cell.
- The enable pin's hidden power is measured with Z held by a source. On a small floating net, a TE_B edge with Z already at A's level can draw up to 1.8 fJ more than its table (ebufn_2 at 5.85 fF on Z).

## A second kit: the capacitor stage on SG13G2's cap_cmim

Each kit has an adapter in `kits/`, which enters itself in `config::adapters` under the kit name of its limits file (`sky130hd`, `ihp-sg13g2`). Every corner carries the kit of the limits file that names it, every cell description names its kit, and nothing falls back to a kit that is not named. Both adapters give the same things: model lines and start-up lines, rails and `pg_pin` groups, the Liberty header rule, the input transitions, areas, the device classes and cards, the timed path and the mapping, and the commands and checks that are built for the kit. `kits/sg13g2.tcl` gives the model lines of a deck (cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT and cornerDIO at the corner's sections, and the bondpad file, as signoff's decks for this kit carry, `sg13g2-1.3`), the start-up lines (one thread, no model check, the kit's four compiled models, and no hsa mode), the cell netlists, the Liberty header's source and the cap_cmim card. A compiled model that is missing stops the adapter (`sg13g2-1.5`), and a deck whose session drops a model card ("Unknown model type pspnqs103va - ignored") fails (`sg13g2-1.6`).

`bin/accrue caps` on the corners of that kit runs the same stage: a square ladder of 2 to 75 µm by the AC current at 1 MHz at each cap corner, the three-term fit, the 20 fF bit plate and the 1.5 pF hold plate of the switch to come sized at typ_1p20V_25C within 0.1 % and simulated at every cap corner and at −40 and 125 °C against the card's own value, the fit played back at 3, 7.5, 25 and 60 µm within 0.1 %, and each term's ratio to typ against the card's. The adapter also gives the gate of sg13_lv_pmos as a class for the MOS hold plate to come, which the stage does not run yet: it has no model bins, its oxide is read as toxo and epsroxo, and its C–V runs 0 to 1.2 V in 13 points (`sg13g2-6.1`). With every terminal at 0 V its operating point falls back to ngspice's transient op, and the class lets the three warnings that say so through. cornerCAP.lib sets only the area density (`CJ = cap_carea`, 0.9 and 1.1 times typical at cap_bcs and cap_wcs); the perimeter density `CJSW` = 0.04 fF/µm stays, so the edge term is 0.16 fF per µm of side at every corner and its ratio is 1. The card has temperature terms TC1 = 3.6e-6 and TC2 = 2e-9 from TNOM = 27 °C, so at 25 °C every plate reads about 7e-6 under its nominal value. `reports/caps_sg13g2.md` holds the figures (`bin/accrue caps` on the three cap corners in the clean-clone CI run of commit 9b1ea8c). `bin/accrue caps` on these corners writes the report and the netlist of accrue_sg13g2_bitcap_buf (the transistors of sg13g2_buf_2 and the sized plate from X to VSS), and `bin/accrue check caps` on them fails on any figure past its bound (`make kit-caps`, in CI).

`signoff/accrue_sg13g2.toml` includes the specification's `signoff/accrue_sg13g2.limits.toml` (copied unchanged from the specification). Its bit-plate rows hold the plate to 20 fF within 1 % at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (the typical cap section), and within 1 % of the card's value for the drawn side at capbcs_1p20V_25C (18.0576 fF) and capwcs_1p20V_25C (21.9424 fF), computed in Tcl from the card for the side in `cells/sized/` (`sg13g2-5.1`). Its bench, `benches/bit_plate_sg13g2.sp`, takes the plate as the difference of the imaginary parts of the AC currents into the cell and the bare kit buffer. At slow_1p08V_125C the output's junctions conduct, and the difference of the magnitudes read the plate 2.6 % low (19.489 fF, where the imaginary parts give 20.008 fF, by `signoff sim signoff/accrue_sg13g2.toml bit_plate --corner slow_1p08V_125C` on commit 693c67d with the bench's `abs(imag(i(...)))` replaced by `abs(i(...))`). Its fault is the twin of `area_only_sizing`: on cap_cmim the edge term is 2.9 % of the 20 fF plate, so sizing from the area term alone draws 20.58 to 20.59 fF, which the row catches (the fault in `signoff run signoff/accrue_sg13g2.toml --only spec,rebuilt,lock,faults`, CI of commit 51c59ec), while the plate's C·VDD² at 1.2 V moves by about 0.84 fJ (0.58 fF times 1.44 V², by hand), under the 2 fJ bound of an energy check. A second fault, `leakage_in_nw`, writes every library's leakage in nW whatever its header says; under SG13G2's 1pW each state then reads back 1000 times too small, and the leakage reference of `bin/accrue check energy` catches it.

## SG13G2 cells and their Liberty

accrue_sg13g2_bitcap_buf, sg13g2_buf_2 and sg13g2_inv_1 are characterised by the same decks, measures and grids as the sky130 cells. Each cell description names its kit (`set kit ihp-sg13g2`), and `cells/library.tcl` lists the cells of each kit. The adapter gives what differs:

- The kit's cells have two supply ports, VDD and VSS, and no body pins. The deck templates drive sky130's four rails, so a cell's VDD sits on VPWR and its VSS on VGND (the adapter's `rails`, read by `measure::rails`). VPB and VNB stay on their sources with nothing else on them and carry no current. The supply current is thus read from VPWR as on sky130 (`kit_cells-2.1`).
- The base grid takes the kit's input transitions (0.0186 to 2.5074 ns, TIMING_DELAY_7x7ds1 of the kit's Liberty), and each cell its loads from 0 to its drive limit: the kit's 0.6 pF for buf_2, 0.3 pF for inv_1, and 0.58 pF for the bit buffer (buf_2's less the 20 fF plate that X already carries).
- A kit cell's area is its LEF SIZE. The bit buffer's is the larger of buf_2's and the plate's footprint, its side plus the 0.60 µm by which Metal5 must enclose MIM (MIM.c of the kit's DRC deck) each way (`kit_cells-3.1`). The 3.5986 µm plate gives 23.026 µm² in `lib/accrue_typ_1p20V_25C.lib` (`make kit-lib` in the clean-clone CI run of commit fb55057).
- The Liberty takes the kit header of its corner (typ_1p20V_25C's for the cap corners, under their own names), writes `voltage_map` from the corner (VDD at its supply, VSS at 0) and leakage in the header's 1pW, and gives each cell `pg_pin` groups for VDD and VSS (`kit_cells-4.1`, `liberty-4.11b`).

cap_cmim puts 55 mΩ in series with its plate. At abstol 1e-15 A the bit buffer's point at capbcs_1p20V_25C with a 1.263 ns input transition and a 17 fF load stopped with "Timestep too small" on the probe's branch where the input turns. The cell therefore runs at 1e-14 A. At typ_1p20V_25C, where both settings run, the tables of the two differ by at most 0.22 % (a fall transition at that same point) and 0.004 fJ. Gear's method at 1e-15 A ran the point, but at capbcs_1p20V_25C a probe at 2.5 ns and 1.6 fF then missed the load's charge by 0.10 %, and at typ_1p20V_25C a probe at 2.5 ns and 0.81 fF missed it by as much. Each figure is from `tclsh bin/accrue char --corner CORNER --grids lib/accrue_CORNER.lib accrue_sg13g2_bitcap_buf` on commit 693c67d, once as committed and once with the cell's `set abstol` line at 1e-15, alone and with `set method gear`.

We hold each kind of figure to a hand calculation or a second run:

- inv_1's leakage with A low equals VDD times the supply current of `tests/cases/sg13g2_inv1_leakage.sp` within 0.1 % (`kit_cells-4.2`). That deck runs through the kit's own start-up file and none of our code.
- The bit buffer's rising internal energy exceeds buf_2's by the plate's C·VDD² (20 fF × 1.44 V² = 28.8 fJ) within 5 %, and its falling energy by less than 10 % of it (`kit_cells-4.3`).
- The leakage reference of the energy check runs every state again in a transient, and the check compares energy, delay and slew at unseen points.

`make kit-lib` characterises the three cells at typ_1p20V_25C, capwcs_1p20V_25C and capbcs_1p20V_25C, each corner on the grids of its committed library, and writes the libraries and the Verilog models over them. `make kit-check` runs three checks on every library written:

- energy, delay and slew at unseen points, and the leakage of every state, as on sky130
- the timed path of `tests/cases/path_top_sg13g2.v`, in which buf_2 drives two inv_1 in a row and then the bit buffer, whose X takes the load
- the Yosys mapping of `tests/cases/cdac_bits.v`, the same SAR register with no sampling switch, with the bit buffer on each bit output, the kit's tie cells, and the ORFS platform's DONT_USE_CELLS kept off the lists of abc and dfflibmap

In the clean-clone CI run of commit 5fe5e30 the worst energy error was +0.123 fJ (inv_1's fall_power, bound 2 fJ) at all three corners, and the bit buffer's +0.109 fJ. The worst timed path was −1.06 % (capbcs_1p20V_25C), and signoff's kit median was 4.735 % at each corner. signoff judges the three libraries whole (`signoff/accrue_sg13g2.toml`). slow_1p08V_125C and fast_1p32V_m40C have no library yet, and the SG13G2 sampling switch is not built. Both stand on `signoff/pending`.
