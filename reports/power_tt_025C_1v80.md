# report_power against the hand sum at tt_025C_1v80

`tests/cases/power_top.v` holds accrue_sample_mim (u1), ebufn_2 (u2) onto inv_1 (u3), and buf_2 (u4) driving accrue_bitcap_buf (u5).
Each case of `tests/cases/power_stimulus.txt` sets the port activities in OpenSTA and annotates the activity of each three-state output, both counted from the same pattern.
The hand sum takes every edge of the pattern with its own table, interpolated at the edge's input transition and the total net capacitance, plus hidden power where the library has it, leakage per state and 0.5·C·VDD² per net edge.
Every instance and the total must be within 0.5 % of the hand sum.

## Case held

| instance | events | hand sum (µW) | report_power (µW) | internal, hand / OpenSTA (µW) | error |
|---|---|---|---|---|---|
| u1 | A-Z rise ×5, A-Z fall ×5 | 621.07532 | 621.07528 | 4.88795 / 4.88795 | -0.000 % |
| u2 | A-Z rise ×5, A-Z fall ×5 | 3.44330 | 3.44331 | 1.45529 / 1.45529 | +0.000 % |
| u3 | A-Y fall ×5, A-Y rise ×5 | 2.03210 | 2.03210 | 0.41209 / 0.41209 | -0.000 % |
| u4 | A-X fall ×5, A-X rise ×5 | 3.05061 | 3.05063 | 2.51150 / 2.51150 | +0.001 % |
| u5 | A-Y fall ×5, A-Y rise ×5 | 31.33228 | 31.33227 | 11.08227 / 11.08227 | -0.000 % |
| total |  | 660.93359 | 660.93355 | 20.34911 / 20.34911 | -0.000 % |

## Case toggling

| instance | events | hand sum (µW) | report_power (µW) | internal, hand / OpenSTA (µW) | error |
|---|---|---|---|---|---|
| u1 | EN rise hidden ×4, EN-Z fall ×1, A-Z rise ×2, EN fall hidden ×4, A fall hidden ×2, A rise hidden ×3, A-Z fall ×3, EN-Z rise ×2 | 498.02832 | 497.77201 | 5.07833 / 4.82203 | -0.051 % |
| u2 | A-Z rise ×3, TE_B rise hidden ×4, A fall hidden ×3, TE_B fall hidden ×4, TE_B-Z fall ×2, A-Z fall ×2, A rise hidden ×2, TE_B-Z rise ×1 | 3.99355 | 3.74333 | 2.40315 / 2.15292 | -6.266 % |
| u3 | A-Y fall ×4, A-Y rise ×4 | 1.62568 | 1.62568 | 0.32968 / 0.32968 | +0.000 % |
| u4 | A-X fall ×5, A-X rise ×5 | 3.05061 | 3.05063 | 2.51150 / 2.51150 | +0.001 % |
| u5 | A-Y fall ×5, A-Y rise ×5 | 31.33228 | 31.33227 | 11.08227 / 11.08227 | -0.000 % |
| total |  | 538.03043 | 537.52388 | 21.40492 / 20.89840 | -0.094 % |

The worst error is -6.266 % (toggling/u2).

These misses stand on `signoff/pending`:

- toggling/u2: report_power 3.743331e-06 W against the hand sum's 3.993555e-06 W (-6.266 %) (listed as miss:power:toggling/u2)

Made by `tclsh bin/accrue check power --corner tt_025C_1v80` from commit 1780a70.
