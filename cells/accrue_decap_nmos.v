// Decap strip of eight nfet_01v8 gates between VPWR and VGND.
`timescale 1ns / 1ps

module accrue_decap_nmos ();
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
endmodule
