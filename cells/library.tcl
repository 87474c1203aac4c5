set cells {accrue_bitcap_buf sky130_fd_sc_hd__buf_2}
