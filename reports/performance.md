# One ngspice session against one process per point

Written by `make bench` (`tclsh bin/accrue bench --corner tt_025C_1v80`) on commit 5f041dc.

We run the base grid of accrue_bitcap_buf A to Y at tt_025C_1v80 (seven input transitions by seven loads, 49 points) from `decks/arc.sp` in two ways. The first is one deck that holds every point and loads the models once, as the decks of `bin/accrue char` do. The second is the same points one to a deck, each in its own ngspice process, with the same parameters.

A point whose input transition matches the previous point's starts from the window that the previous point settled on. Run alone with that setting, such a point would start from its shortest window, and the 0.01 ns, 0.3 pF point is then still unsettled after six doublings, so its run fails. Each such point therefore starts its own deck from the window that the session handed it, so both ways run the same transients.

Each process runs alone, through the production launcher (`ngspice -b`), in a worker folder with the production `.spiceinit`. The cache is neither read nor written. Every log is judged as in production (error lines, printed names and point marks), so a failed run stops the bench and is never timed. The levels deck of the cell runs first and untimed, so that the kit files are in the page cache for every timed run. The one-session deck ran 5 times, once before the per-point runs and once after every 12 of them, and each per-point deck ran once.

## Loading time

The loading time is ngspice's own count of it in each timed process. Every timed deck is the deck that `measure::arc_deck` writes with one line added at the start of its control section (`rusage netloadtime`), which prints the netlist loading time of the process before its first point. Over the 54 timed processes the count ranged from 4.10 s to 7.48 s, although every process loaded the same models and netlist.

We also timed the same deck with no points, which reads the models and the netlist and quits. It ran 5 times, before each run of the session, and its wall time ranged from 4.32 s to 6.92 s (mean 5.55 s), of which ngspice counted 5.51 s on average as loading. With that mean as the loading time of every per-point process, a point would take 0.474 s after loading in a process of its own, against 0.158 s from the counts of the processes themselves. The loading of one process differs from that of another by up to 3.38 s, 29 times the 0.118 s that a point takes after loading in the session, so we use the count of each process rather than the wall time of another.

| figure | value |
|---|---:|
| points | 49 |
| one-session wall time, mean of 5 runs | 11.2 s |
| one-session wall time, range | 9.1 s to 13.9 s |
| per-point total wall time | 295.2 s |
| ratio (per-point over one-session) | 26.26 |
| loading time, one session (mean) | 5.48 s |
| loading share of the one-session run | 48.8 % |
| mean loading time, own processes | 5.87 s |
| mean time per point after loading, one session | 0.118 s |
| mean time per point after loading, own process | 0.158 s |
| wall time of the deck with no points, mean of 5 runs | 5.55 s |
| window doublings, one session | 34 |
| window doublings, own processes | 34 |

## Ratio

The issue expected a ratio near 20, and we measured 26.26. With N points, a loading time L and a total point time P after loading, the ratio is about (N·L + P)/(L + P). The one-session figures (N = 49, L = 5.48 s, P = 5.8 s) give 24.41. The ratio is 20 where a point takes L·(N − 20)/(19·N) = 0.171 s after loading, and our points took 0.118 s each in the session. Loading is 49 % of the one-session run, and a process per point repeats it for every point, so the ratio rises above 20 towards its limit of N = 49.

The windows doubled 34 times in either way, so a point did the same work in both. The estimate and the measured ratio differ by 7.1 %. The per-point processes loaded in 5.87 s on average against 5.48 s in the session, and a point took 0.158 s after loading in a process of its own against 0.118 s in the session. The time after loading includes the start and exit of a process, which ngspice's count leaves out, so the session pays it once and the per-point way once for every point.

## Machine

The machine has 8 cores. We took the one-minute load average and counted ngspice processes before the bench, before each timed run and after the bench, 61 times in all. The load average was 0.65 before the bench and 1.00 after it. No other ngspice process was seen at any check, though a short run between two checks would not have been.

## CI

`env -i PATH=$PATH HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 1b7946c took 2243 s (37 min 23 s) wall on this machine's 8 cores, against CI's 60 minutes. In that run signoff's faults took 639 s by its own count, and the cells' characterisation 610 s by the sum of `bin/accrue char`'s per-cell lines. The other steps were not timed one by one.
