// 8-bit ripple adder for the sheet: mapped by Yosys and abc to each written library, timed by OpenSTA
// and simulated by Icarus on the SDF.
module adder8 (a, b, cin, sum, cout);
  input [7:0] a, b;
  input cin;
  output [7:0] sum;
  output cout;

  assign {cout, sum} = a + b + cin;
endmodule
