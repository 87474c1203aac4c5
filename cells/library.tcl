# the cells of each kit's library, by the kit's name in its limits file
set kits {
    sky130hd {accrue_bitcap_buf sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__ebufn_2 accrue_sample_mim accrue_sample_pmos accrue_decap_nmos}
    ihp-sg13g2 {accrue_sg13g2_bitcap_buf sg13g2_buf_2 sg13g2_inv_1}
}
