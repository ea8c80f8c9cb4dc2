// The note's decoder in three forms on one registered address, for OpenROAD.
module kumo_wrap (clk, addr, wl_nand4, wl_nand2, wl_kit);
  input clk;
  input [3:0] addr;
  output [15:0] wl_nand4;
  output [15:0] wl_nand2;
  output [15:0] wl_kit;

  reg [3:0] a;
  wire [3:0] a_n;

  always @(posedge clk)
    a <= addr;

  // KIT INVERTERS make the complement lines
  sg13g2_inv_1 complement0 (.A(a[0]), .Y(a_n[0]));
  sg13g2_inv_1 complement1 (.A(a[1]), .Y(a_n[1]));
  sg13g2_inv_1 complement2 (.A(a[2]), .Y(a_n[2]));
  sg13g2_inv_1 complement3 (.A(a[3]), .Y(a_n[3]));

  // DECODERS of our cells, and the kit's from synthesis
  kumo_dec_nand4 dec_nand4 (.a(a), .a_n(a_n), .wl(wl_nand4));
  kumo_dec_nand2 dec_nand2 (.a(a), .a_n(a_n), .wl(wl_nand2));
  assign wl_kit = 16'b1 << a;
endmodule
