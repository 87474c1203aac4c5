# report_power against the hand sum at tt_025C_1v80

`tests/cases/power_top.v` holds accrue_sample_mim (u1), ebufn_2 (u2) onto inv_1 (u3), and buf_2 (u4) driving accrue_bitcap_buf (u5).
Each case of `tests/cases/power_stimulus.txt` sets the port activities in OpenSTA and annotates the activity of each three-state output, both counted from the same pattern.
The hand sum takes every edge of the pattern with its own table, interpolated at the edge's input transition and the total net capacitance, plus hidden power where the library has it, leakage per state and 0.5·C·VDD² per net edge.
Every instance and the total must be within 0.5 % of the hand sum.

## Case held

| instance | events | hand sum (µW) | report_power (µW) | internal, hand / OpenSTA (µW) | error |
|---|---|---|---|---|---|
| u1 | A-Z rise ×5, A-Z fall ×5 | 621.07555 | 621.07545 | 4.88829 / 4.88829 | -0.000 % |
| u2 | A-Z rise ×5, A-Z fall ×5 | 3.44332 | 3.44333 | 1.45530 / 1.45530 | +0.000 % |
| u3 | A-Y fall ×5, A-Y rise ×5 | 2.03311 | 2.03311 | 0.41311 / 0.41311 | -0.000 % |
| u4 | A-X fall ×5, A-X rise ×5 | 3.05057 | 3.05060 | 2.51147 / 2.51147 | +0.001 % |
| u5 | A-Y fall ×5, A-Y rise ×5 | 31.33230 | 31.33230 | 11.08230 / 11.08230 | -0.000 % |
| total |  | 660.93485 | 660.93472 | 20.35046 / 20.35047 | -0.000 % |

## Case toggling

| instance | events | hand sum (µW) | report_power (µW) | internal, hand / OpenSTA (µW) | error |
|---|---|---|---|---|---|
| u1 | EN rise hidden ×4, EN-Z fall ×1, A-Z rise ×2, EN fall hidden ×4, A fall hidden ×2, A rise hidden ×3, A-Z fall ×3, EN-Z rise ×2 | 498.02851 | 497.77213 | 5.07861 / 4.82224 | -0.051 % |
| u2 | A-Z rise ×3, TE_B rise hidden ×4, A fall hidden ×3, TE_B fall hidden ×4, TE_B-Z fall ×2, A-Z fall ×2, A rise hidden ×2, TE_B-Z rise ×1 | 3.99357 | 3.74334 | 2.40315 / 2.15292 | -6.266 % |
| u3 | A-Y fall ×4, A-Y rise ×4 | 1.62649 | 1.62649 | 0.33049 / 0.33049 | -0.000 % |
| u4 | A-X fall ×5, A-X rise ×5 | 3.05057 | 3.05060 | 2.51147 / 2.51147 | +0.001 % |
| u5 | A-Y fall ×5, A-Y rise ×5 | 31.33230 | 31.33230 | 11.08230 / 11.08230 | -0.000 % |
| total |  | 538.03144 | 537.52476 | 21.40602 / 20.89941 | -0.094 % |

The worst error is -6.266 % (toggling/u2).

These misses stand on `signoff/pending`:

- toggling/u2: report_power 3.743340e-06 W against the hand sum's 3.993568e-06 W (-6.266 %) (listed as miss:power:toggling/u2)

Made by `tclsh bin/accrue check power --corner tt_025C_1v80` from commit 1f8427b.
