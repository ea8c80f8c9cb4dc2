// kumo_dec4x16: written by kumo.macro from kumo/floorplan.py
// No specify block yet: the path delays come with the macro's Liberty.
`timescale 1ns/10ps
module kumo_dec4x16 (A, A_N, SLEEP, WL);
  input [3:0] A;
  input [3:0] A_N;
  input SLEEP;
  output [15:0] WL;

  wire a0_n = ~A[0];
  wire a0 = ~A_N[0];
  wire a1_n = ~A[1];
  wire a1 = ~A_N[1];
  wire a2_n = ~A[2];
  wire a2 = ~A_N[2];
  wire a3_n = ~A[3];
  wire a3 = ~A_N[3];

  assign WL[0] = a3_n & a2_n & a1_n & a0_n & ~SLEEP;
  assign WL[1] = a3_n & a2_n & a1_n & a0 & ~SLEEP;
  assign WL[2] = a3_n & a2_n & a1 & a0_n & ~SLEEP;
  assign WL[3] = a3_n & a2_n & a1 & a0 & ~SLEEP;
  assign WL[4] = a3_n & a2 & a1_n & a0_n & ~SLEEP;
  assign WL[5] = a3_n & a2 & a1_n & a0 & ~SLEEP;
  assign WL[6] = a3_n & a2 & a1 & a0_n & ~SLEEP;
  assign WL[7] = a3_n & a2 & a1 & a0 & ~SLEEP;
  assign WL[8] = a3 & a2_n & a1_n & a0_n & ~SLEEP;
  assign WL[9] = a3 & a2_n & a1_n & a0 & ~SLEEP;
  assign WL[10] = a3 & a2_n & a1 & a0_n & ~SLEEP;
  assign WL[11] = a3 & a2_n & a1 & a0 & ~SLEEP;
  assign WL[12] = a3 & a2 & a1_n & a0_n & ~SLEEP;
  assign WL[13] = a3 & a2 & a1_n & a0 & ~SLEEP;
  assign WL[14] = a3 & a2 & a1 & a0_n & ~SLEEP;
  assign WL[15] = a3 & a2 & a1 & a0 & ~SLEEP;
endmodule
