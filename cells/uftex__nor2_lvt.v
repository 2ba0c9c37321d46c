// ============================================================================
//  uftex__nor2_lvt.v  Functional model of the lvt NOR2
// ============================================================================
`timescale 1ns / 1ps
module uftex__nor2_lvt (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = ~(A | B);
endmodule
