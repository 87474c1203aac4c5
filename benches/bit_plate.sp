* bit plate of accrue_bitcap_buf by AC current, less the bare driver
* Both cells are unpowered, so their output junctions match and the difference is the plate alone.
Vbit y 0 dc 0 ac 1
Vbare x 0 dc 0 ac 1
Va a 0 0
Xbit a 0 0 0 0 y accrue_bitcap_buf
Xbare a 0 0 0 0 x sky130_fd_sc_hd__buf_2
.control
ac lin 1 1e6 1e6
let c_bit = abs(i(vbit)) / (2 * pi * 1e6)
let c_bare = abs(i(vbare)) / (2 * pi * 1e6)
let plate_ff = real((c_bit - c_bare) * 1e15)
print plate_ff
.endc
.end
