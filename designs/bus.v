module bus (a0, a1, te0, te1, y);
  input a0;
  input a1;
  input te0;
  input te1;
  output y;
  wire bus;

  sky130_fd_sc_hd__einvp_2 u0 (.A(a0), .TE(te0), .Z(bus));
  sky130_fd_sc_hd__einvp_2 u1 (.A(a1), .TE(te1), .Z(bus));
  sky130_fd_sc_hd__inv_8 u2 (.A(bus), .Y(y));
endmodule

module bus_one (a0, te0, y);
  input a0;
  input te0;
  output y;
  wire bus;

  sky130_fd_sc_hd__einvp_2 u0 (.A(a0), .TE(te0), .Z(bus));
  sky130_fd_sc_hd__inv_8 u2 (.A(bus), .Y(y));
endmodule
