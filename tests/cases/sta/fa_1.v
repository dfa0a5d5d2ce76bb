// One sky130_fd_sc_hd__fa_1 with every pin on a port, for report_power
module fa_1_top (A, B, CIN, COUT, SUM);
  input A;
  input B;
  input CIN;
  output COUT;
  output SUM;

  sky130_fd_sc_hd__fa_1 u1 (.A(A), .B(B), .CIN(CIN), .COUT(COUT), .SUM(SUM));
endmodule
