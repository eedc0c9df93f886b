// two einvp_2 hand a net over to inv_8; einvp_2 is instantiated by name and renamed by the map step
module bus_path (a0, a1, te0, te1, y);
  input a0;
  input a1;
  input te0;
  input te1;
  output y;
  (* keep *) wire bus;

  einvp_2 u0 (.A(a0), .TE(te0), .Z(bus));
  einvp_2 u1 (.A(a1), .TE(te1), .Z(bus));
  assign y = ~bus;
endmodule
