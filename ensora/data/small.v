// A small design of logic and a latch, written for Ensora's tests: Yosys must map it
// entirely onto the six characterized cells (AND, OR, INV, A&!S and a latch).
module small (input a, input b, input c, input s, input en, output y, output reg q);
  wire w1 = a & b;
  wire w2 = w1 | c;
  wire w3 = ~w2;
  assign y = w3 & ~s;
  always @* if (en) q = y;
endmodule
