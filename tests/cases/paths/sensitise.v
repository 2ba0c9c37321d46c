// ============================================================================
//  sensitise.v  Small mapped netlist with one true and one false path
// ============================================================================
module sensitise(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  wire n1;
  wire n2;
  wire n3;
  wire na;
  uftex__nand2_svt u1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  uftex__inv_svt u2 (
    .A(c),
    .Y(n2)
  );
  uftex__nor2_svt u3 (
    .A(n1),
    .B(n2),
    .Y(n3)
  );
  assign y = n3;
  uftex__inv_svt u4 (
    .A(a),
    .Y(na)
  );
  uftex__nand2_svt u5 (
    .A(a),
    .B(na),
    .Y(z)
  );
endmodule
