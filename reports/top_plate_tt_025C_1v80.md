# Bit drivers on a shared top plate at tt_025C_1v80

Written by `bin/accrue report top-plate --corner tt_025C_1v80` on commit 5c9315c, from one run of decks/top_plate.sp.
Four drivers (the transistors of sky130_fd_sc_hd__buf_2, each with its own VPWR source) drive four sized cap_mim_m3_1 plates whose other sides share one top plate.
The top plate is either held at ground or left floating (1 PΩ to ground). Each input ramps in 0.1 ns, and each driver's energy is VDD times the charge from its VPWR over 20 ns.

| case | bit 1 (fJ) | bit 2 (fJ) | bit 3 (fJ) | bit 4 (fJ) | top plate at the end (V) |
|---|---:|---:|---:|---:|---:|
| top plate held at ground, bit 1 rises (the library's condition) | 73.55 | 0.00 | 0.00 | 0.00 | 0.000 |
| top plate floating, bit 1 rises, bits 2 to 4 stay low | 57.22 | 0.00 | 0.00 | 0.00 | 0.450 |
| top plate floating, all four bits rise together | 7.94 | 7.94 | 7.94 | 7.94 | 1.800 |
| top plate floating, bit 1 rises, bits 2 to 4 stay high | 57.10 | -16.07 | -16.07 | -16.07 | 0.450 |

The library gives accrue_bitcap_buf a rise_power of 74.03 fJ and a fall_power of 13.36 fJ at 0.06 ns and 0.5 fF, because it is characterised with the plate on VGND.
Its figures hold only where the plate's other side sits at a fixed voltage.
Where the top plate floats, a driver sees its plate in series with the others, all drivers that switch together draw almost nothing for their plates, and drivers that hold a level exchange charge with no event of their own.
A DAC whose top plate floats during conversion needs its own energy figures from a simulation of the array.
