// Each net is kept, so that no optimisation folds the two inverters of the chain into the xnor2_1 between them.
module pair (a, b, c, d, e, y, w);
  input a;
  input b;
  input c;
  input d;
  input e;
  output y;
  output w;

  (* keep *) wire first, inverted, second, again, y, w;

  assign first = a ~^ b;
  assign inverted = ~first;
  assign second = inverted ~^ c;
  assign again = ~second;
  assign y = again ~^ d;
  assign w = inverted ~^ e;
endmodule
