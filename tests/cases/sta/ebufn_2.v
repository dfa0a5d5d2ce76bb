// One sky130_fd_sc_hd__ebufn_2 with A on a port and the driver on
module ebufn_2_top (A, Z);
  input A;
  output Z;

  sky130_fd_sc_hd__ebufn_2 u1 (.A(A), .TE_B(1'b0), .Z(Z));
endmodule

// TE_B on a port and A high
module ebufn_2_enable_high (TE_B, Z);
  input TE_B;
  output Z;

  sky130_fd_sc_hd__ebufn_2 u1 (.A(1'b1), .TE_B(TE_B), .Z(Z));
endmodule

// TE_B on a port and A low
module ebufn_2_enable_low (TE_B, Z);
  input TE_B;
  output Z;

  sky130_fd_sc_hd__ebufn_2 u1 (.A(1'b0), .TE_B(TE_B), .Z(Z));
endmodule
