# Run time

<!-- section ci, written by tclsh bin/accrue report ci CLONE -->
## CI

We ran `bash .ci/run` on a clean clone of commit 7b11d6c, on this machine's 8 cores, with PATH and an empty HOME as its only environment. bin/step times each step: its wall time, and as core-minutes the CPU time of every process that it waited for.

| step | command | wall | core-minutes |
|---|---|---:|---:|
| capacitor stage | `bin/accrue caps` | 0 min 28 s | 2.0 |
| characterisation | `bin/accrue char` | 1 min 57 s | 14.3 |
| Liberty and Verilog | `bin/accrue lib` | 0 min 01 s | 0.0 |
| our own checks | `bin/accrue check caps energy path disable power map` | 1 min 48 s | 13.4 |
| our own checks outside tt, fixed lists | `bin/accrue check energy path disable map --committed --fixed` | 3 min 06 s | 23.6 |
| capacitor stage of the second kit | `bin/accrue caps, check caps (its cap corners)` | 0 min 01 s | 0.0 |
| characterisation and Liberty of the second kit | `bin/accrue char, lib (its three corners), verilog` | 0 min 28 s | 2.0 |
| our own checks of the second kit | `bin/accrue check energy path map (its three corners)` | 0 min 06 s | 0.5 |
| tcltest | `tclsh tests/all.tcl` | 1 min 37 s | 7.2 |
| signoff | `signoff run signoff/accrue.toml` | 1 min 02 s | 3.4 |
| signoff, checks before the faults | | 0 min 17 s | |
| signoff, faults | | 0 min 45 s | |
| signoff of the second kit | `signoff run signoff/accrue_sg13g2.toml` | 0 min 07 s | 0.4 |
| sum | | 10 min 40 s | 66.8 |

The steps sum to 10 min 40 s against CI's 60 min 00 s, 18 % of it. signoff's split between its faults and its other checks is its own count (report.json), and its core-minutes are given for the whole run.

Each `bin/accrue char` call of that run, under its step, with its pool's decks and deck-seconds. The busy share is deck-seconds over wall time times workers.

| step | corners | cells | decks | deck-seconds | wall | workers | busy |
|---|---|---:|---:|---:|---:|---:|---:|
| characterisation | tt_025C_1v80 | 7 | 98 | 857 | 117 s | 8 | 91.2 % |
| characterisation and Liberty of the second kit | typ_1p20V_25C | 3 | 18 | 42 | 9 s | 8 | 57.1 % |
| characterisation and Liberty of the second kit | capwcs_1p20V_25C | 3 | 18 | 39 | 9 s | 8 | 54.6 % |
| characterisation and Liberty of the second kit | capbcs_1p20V_25C | 3 | 18 | 40 | 9 s | 8 | 53.0 % |
| signoff | tt_025C_1v80 | 7 | 0 | 0 | 3 s | 1 | 0.0 % |
| signoff | tt_025C_1v80 | 7 | 0 | 0 | 4 s | 1 | 0.0 % |

### Before and after

The same steps of a clean-clone `bash .ci/run` at commit 693c67d and at commit 7b11d6c, each on an otherwise idle machine.

| step | wall before | core-minutes before | wall after | core-minutes after | change (core-minutes) |
|---|---:|---:|---:|---:|---:|
| capacitor stage | 0 min 27 s | 1.9 | 0 min 28 s | 2.0 | +0.0 |
| characterisation | 1 min 58 s | 14.2 | 1 min 57 s | 14.3 | +0.0 |
| Liberty and Verilog | 0 min 01 s | 0.0 | 0 min 01 s | 0.0 | -0.0 |
| our own checks | 1 min 58 s | 14.6 | 1 min 48 s | 13.4 | -1.3 |
| our own checks outside tt, fixed lists | 3 min 09 s | 23.8 | 3 min 06 s | 23.6 | -0.2 |
| capacitor stage of the second kit | 0 min 01 s | 0.0 | 0 min 01 s | 0.0 | -0.0 |
| characterisation and Liberty of the second kit | 0 min 28 s | 2.1 | 0 min 28 s | 2.0 | -0.0 |
| our own checks of the second kit | 0 min 05 s | 0.5 | 0 min 06 s | 0.5 | +0.0 |
| tcltest | 1 min 40 s | 7.5 | 1 min 37 s | 7.2 | -0.2 |
| signoff | 0 min 57 s | 3.2 | 1 min 02 s | 3.4 | +0.2 |
| signoff of the second kit | 0 min 06 s | 0.3 | 0 min 07 s | 0.4 | +0.1 |
| sum | 10 min 50 s | 68.2 | 10 min 40 s | 66.8 | -1.4 |

Every clean-clone run that `tclsh bin/accrue report ci` has read (ci_runs.tsv, in `reports/`), in order:

| commit | CI wall | core-minutes | characterisation wall | its deck-seconds | its decks | busy |
|---|---:|---:|---:|---:|---:|---:|
| 1a80c7e | 13 min 28 s | 81.7 | 280 s | 2173 | 112 | 96.8 % |
| 1f8427b | 12 min 47 s | 75.5 | 230 s | 1637 | 98 | 89.0 % |
| aa50bfe | 25 min 15 s | 159.7 | 344 s | 2501 | 98 | 90.9 % |
| bf6d363 | 23 min 12 s | 150.8 | 282 s | 2126 | 98 | 94.1 % |
| 51c59ec | 27 min 17 s | 173.1 | 315 s | 2282 | 98 | 90.6 % |
| 6f32e57 | 29 min 05 s | 186.5 | 342 s | 2433 | 98 | 88.9 % |
| fb55057 | 32 min 36 s | 195.4 | | | | |
| d007396 | 26 min 45 s | 166.0 | | | | |
| 65a761c | 10 min 35 s | 66.6 | | | | |
| 9b1ea8c | 10 min 13 s | 64.0 | | | | |
| 693c67d | 10 min 50 s | 68.2 | | | | |
| 7b11d6c | 10 min 40 s | 66.8 | 117 s | 857 | 98 | 91.2 % |

A row without the characterisation's figures is a run that kept only the pool of its last char call, which was the second kit's and not the characterisation's.

<!-- section bench, written by make bench -->
## One ngspice session against one process per point

Written by `make bench` (`tclsh bin/accrue bench --corner tt_025C_1v80`) on commit ab9ad15.

We run the base grid of accrue_bitcap_buf A to Y at tt_025C_1v80 (seven input transitions by seven loads, 49 points) from `decks/arc.sp` in two ways. The first is one deck that holds every point and loads the models once, as the decks of `bin/accrue char` do. The second is the same points one to a deck, each in its own ngspice process, with the same parameters.

A point whose input transition matches the previous point's starts from the window that the previous point settled on. Run alone with that setting, such a point would start from its shortest window, and the 0.01 ns, 0.3 pF point is then still unsettled after six doublings, so its run fails. Each such point therefore starts its own deck from the window that the session handed it, so both ways run the same transients.

Each process runs alone, through the production launcher (`ngspice -b`), in a worker folder with the production `.spiceinit`. The cache is neither read nor written. Every log is judged as in production (error lines, printed names and point marks), so a failed run stops the bench and is never timed. The levels deck of the cell runs first and untimed, so that the kit files are in the page cache for every timed run. The one-session deck ran 5 times, once before the per-point runs and once after every 12 of them, and each per-point deck ran once.

### Loading time

The loading time is ngspice's own count of it in each timed process. Every timed deck is the deck that `measure::arc_deck` writes with one line added at the start of its control section (`rusage netloadtime`), which prints the netlist loading time of the process before its first point. Over the 54 timed processes the count ranged from 6.27 s to 13.80 s, although every process loaded the same models and netlist.

We also timed the same deck with no points, which reads the models and the netlist and quits. It ran 5 times, before each run of the session, and its wall time ranged from 6.20 s to 9.81 s (mean 8.20 s), of which ngspice counted 8.13 s on average as loading. With that mean as the loading time of every per-point process, a point would take 0.568 s after loading in a process of its own, against 0.246 s from the counts of the processes themselves. The loading of one process differs from that of another by up to 7.53 s, 37 times the 0.203 s that a point takes after loading in the session, so we use the count of each process rather than the wall time of another.

| figure | value |
|---|---:|
| points | 49 |
| one-session wall time, mean of 5 runs | 19.0 s |
| one-session wall time, range | 15.0 s to 21.2 s |
| per-point total wall time | 429.6 s |
| ratio (per-point over one-session) | 22.58 |
| loading time, one session (mean) | 9.10 s |
| loading share of the one-session run | 47.8 % |
| mean loading time, own processes | 8.52 s |
| mean time per point after loading, one session | 0.203 s |
| mean time per point after loading, own process | 0.246 s |
| wall time of the deck with no points, mean of 5 runs | 8.20 s |
| window doublings, one session | 34 |
| window doublings, own processes | 34 |
| cores' busy share, 7 cells in one pool from an empty cache | 96.4 % |

### Ratio

The issue expected a ratio near 20, and we measured 22.58. With N points, a loading time L and a total point time P after loading, the ratio is about (N·L + P)/(L + P). The one-session figures (N = 49, L = 9.10 s, P = 9.9 s) give 23.95. The ratio is 20 where a point takes L·(N − 20)/(19·N) = 0.283 s after loading, and our points took 0.203 s each in the session. Loading is 48 % of the one-session run, and a process per point repeats it for every point, so the measured ratio is near the expected one, a little above it because our points take less than that.

The windows doubled 34 times in either way, so a point did the same work in both. The estimate and the measured ratio differ by 6.1 %. The per-point processes loaded in 8.52 s on average against 9.10 s in the session, and a point took 0.246 s after loading in a process of its own against 0.203 s in the session. The time after loading includes the start and exit of a process, which ngspice's count leaves out, so the session pays it once and the per-point way once for every point.

### Busy share

After the per-point runs, every cell of the library was characterised in one pool from an empty cache of its own, as `bin/accrue char` does: 112 decks, 2146 deck-seconds in 278 s of wall time on 8 workers. The cores were 96.4 % busy (deck seconds over wall time times workers).

### Machine

The machine has 8 cores. We took the one-minute load average and counted ngspice processes before the bench, before each timed run and after the bench, 62 times in all. The load average was 2.99 before the bench and 6.89 after it. No other ngspice process was seen at any check, though a short run between two checks would not have been.
