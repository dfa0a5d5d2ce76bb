// One sky130_fd_sc_hd__a21oi_1 with every pin on a port, for report_power
module a21oi_1_top (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  sky130_fd_sc_hd__a21oi_1 u1 (.A1(A1), .A2(A2), .B1(B1), .Y(Y));
endmodule
