module small(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  wire n1;
  sg13g2_inv_1 _0_ (
    .A(d[0]),
    .Y(n1)
  );
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(n1),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
