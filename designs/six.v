// Each combinational net is kept, so that ABC maps every function of one cell onto that cell alone.
module six (clk, rst_n, a, b, s, t, en, q, p, z);
  input clk;
  input rst_n;
  input [3:0] a;
  input [3:0] b;
  input s;
  input t;
  input [1:0] en;
  output reg [3:0] q;
  output reg [3:0] p;
  output reg z;

  reg [3:0] ra, rb;
  reg rs, rt;
  reg [1:0] ren;
  (* keep *) wire [3:0] equal, rotated, picked, mixed;
  (* keep *) wire term, wide;
  wire bus;

  // bitwise equality compare
  assign equal = ra ~^ rb;

  // inverted rotate by one
  assign rotated = ~(rs ? {ra[2:0], ra[3]} : ra);

  // a2bb2oi term on four distinct nets
  assign term = ~((~equal[0] & ~equal[1]) | (rotated[2] & rotated[3]));

  // wide fanout
  assign wide = ~term;
  assign picked = ~(rt ? {4{wide}} : rotated);
  assign mixed = {4{wide}} ~^ equal;

  // internal bus handed over under registered enables
  einvp_2 drive0 (.A(wide), .TE(ren[0]), .Z(bus));
  einvp_2 drive1 (.A(equal[3]), .TE(ren[1]), .Z(bus));

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ra <= 0;
      rb <= 0;
      rs <= 0;
      rt <= 0;
      ren <= 0;
      q <= 0;
      p <= 0;
      z <= 0;
    end else begin
      ra <= a;
      rb <= b;
      rs <= s;
      rt <= t;
      ren <= en;
      q <= picked;
      p <= mixed;
      z <= bus;
    end
endmodule
