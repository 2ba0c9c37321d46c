// ============================================================================
//  uftex__nand2_lvt.v  Functional model of the lvt NAND2
// ============================================================================
`timescale 1ns / 1ps
module uftex__nand2_lvt (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = ~(A & B);
endmodule
