* bit plate of accrue_sg13g2_bitcap_buf by AC current, less the bare kit buffer
* Both cells are unpowered, so their output junctions match and the difference is the plate alone.
* The capacitance is the current's imaginary part. At slow_1p08V_125C the output's junctions
* conduct enough that the difference of the magnitudes read the plate 2.6 % low (19.489 fF,
* signoff sim of this bench on commit 693c67d with abs(i(...)) in place of abs(imag(i(...)))).
Vbit y 0 dc 0 ac 1
Vbare x 0 dc 0 ac 1
Va a 0 0
Xbit y a 0 0 accrue_sg13g2_bitcap_buf
Xbare x a 0 0 sg13g2_buf_2
.control
ac lin 1 1e6 1e6
let c_bit = abs(imag(i(vbit))) / (2 * pi * 1e6)
let c_bare = abs(imag(i(vbare))) / (2 * pi * 1e6)
let plate_ff = real((c_bit - c_bare) * 1e15)
print plate_ff
.endc
.end
