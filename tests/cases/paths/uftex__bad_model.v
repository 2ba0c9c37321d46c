// ============================================================================
//  uftex__bad_model.v  Cell model whose function names an unknown input
// ============================================================================
module uftex__bad_model (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = ~(A & C);
endmodule
