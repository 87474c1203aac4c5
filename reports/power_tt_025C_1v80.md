# report_power against the hand sum at tt_025C_1v80

`tests/cases/power_top.v` holds accrue_sample_mim (u1), the kit's three-state buffer (u2) onto the kit inverter (u3), and the kit buffer (u4) driving accrue_bitcap_buf (u5).
Each case of `tests/cases/power_stimulus.txt` sets the port activities in OpenSTA and annotates the activity of each three-state output, both counted from the same pattern.
The hand sum takes every edge of the pattern with its own table, interpolated at the edge's input transition and the total net capacitance, plus hidden power where the library has it, leakage per state and 0.5·C·VDD² per net edge.
Every instance and the total must be within 0.5 % of the hand sum.

## Case held

| instance | events | hand sum (µW) | report_power (µW) | internal, hand / OpenSTA (µW) | error |
|---|---|---|---|---|---|
| u1 | A-Z rise ×5, A-Z fall ×5 | 621.07494 | 621.07493 | 4.89861 / 4.89861 | -0.000 % |
| u2 | A-Z rise ×5, A-Z fall ×5 | 3.44331 | 3.44332 | 1.46083 / 1.46083 | +0.000 % |
| u3 | A-Y fall ×5, A-Y rise ×5 | 2.03312 | 2.03312 | 0.41312 / 0.41312 | -0.000 % |
| u4 | A-X fall ×5, A-X rise ×5 | 3.05056 | 3.05058 | 2.51145 / 2.51145 | +0.001 % |
| u5 | A-Y fall ×5, A-Y rise ×5 | 31.33209 | 31.33209 | 11.08209 / 11.08209 | -0.000 % |
| total |  | 660.93402 | 660.93396 | 20.36610 / 20.36610 | -0.000 % |

## Case toggling

| instance | events | hand sum (µW) | report_power (µW) | internal, hand / OpenSTA (µW) | error |
|---|---|---|---|---|---|
| u1 | EN rise hidden ×4, EN-Z fall ×1, A-Z rise ×2, EN fall hidden ×4, A fall hidden ×2, A rise hidden ×3, A-Z fall ×3, EN-Z rise ×2 | 498.02807 | 497.76980 | 5.08692 / 4.82869 | -0.052 % |
| u2 | A-Z rise ×3, TE_B rise hidden ×4, A fall hidden ×3, TE_B fall hidden ×4, TE_B-Z fall ×2, A-Z fall ×2, A rise hidden ×2, TE_B-Z rise ×1 | 3.99301 | 3.74161 | 2.40702 / 2.15562 | -6.296 % |
| u3 | A-Y fall ×4, A-Y rise ×4 | 1.62650 | 1.62650 | 0.33050 / 0.33050 | -0.000 % |
| u4 | A-X fall ×5, A-X rise ×5 | 3.05056 | 3.05058 | 2.51145 / 2.51145 | +0.001 % |
| u5 | A-Y fall ×5, A-Y rise ×5 | 31.33209 | 31.33209 | 11.08209 / 11.08209 | -0.000 % |
| total |  | 538.03023 | 537.52051 | 21.41797 / 20.90833 | -0.095 % |

The worst error is -6.296 % (toggling/u2).

These misses stand on `signoff/pending`:

- toggling/u2: report_power 3.741606e-06 W against the hand sum's 3.993007e-06 W (-6.296 %) (listed as miss:power:toggling/u2)

Made by `tclsh bin/accrue check power --corner tt_025C_1v80` from commit 9b1ea8c.
