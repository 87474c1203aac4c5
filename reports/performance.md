# Run time

<!-- section ci, written by tclsh bin/accrue report ci CLONE -->
## CI

We ran `bash .ci/run` on a clean clone of commit 1a80c7e, on this machine's 8 cores, with PATH and an empty HOME as its only environment. bin/step times each step: its wall time, and as core-minutes the CPU time of every process that it waited for.

| step | command | wall | core-minutes |
|---|---|---:|---:|
| capacitor stage | `bin/accrue caps` | 0 min 56 s | 4.4 |
| characterisation | `bin/accrue char` | 4 min 41 s | 36.0 |
| Liberty and Verilog | `bin/accrue lib` | 0 min 00 s | 0.0 |
| our own checks | `bin/accrue check caps energy path disable power map` | 3 min 42 s | 27.1 |
| tcltest | `tclsh tests/all.tcl` | 3 min 09 s | 11.2 |
| signoff | `signoff run signoff/accrue.toml` | 1 min 00 s | 3.0 |
| signoff, checks before the faults | | 0 min 09 s | |
| signoff, faults | | 0 min 52 s | |
| sum | | 13 min 28 s | 81.7 |

The steps sum to 13 min 28 s against CI's 60 min 00 s, 22 % of it. signoff's split between its faults and its other checks is its own count (report.json), and its core-minutes are given for the whole run.

In that run `bin/accrue char` ran 112 decks, 2173 deck-seconds in 280 s of wall time on 8 workers, so the cores were 96.8 % busy (deck seconds over wall time times workers).
