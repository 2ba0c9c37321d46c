// ============================================================================
//  uftex__inv_lvt.v  Functional model of the lvt inverter
// ============================================================================
`timescale 1ns / 1ps
module uftex__inv_lvt (Y, A);
  output Y;
  input  A;

  assign Y = ~A;
endmodule
