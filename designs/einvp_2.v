// instantiated by name in six.v and renamed to the library's cell by the map step
(* blackbox *)
module einvp_2 (A, TE, Z);
  input A;
  input TE;
  output Z;
endmodule
