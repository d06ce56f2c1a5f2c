module cmllat_x1 (D, D_N, CK, CK_N, Q, Q_N, VBN, VDD, VSS);
  input D, D_N, CK, CK_N;
  output Q, Q_N;
  inout VBN, VDD, VSS;
  reg Q;

  always @(CK or D)
    if (CK)
      Q <= D;

  assign Q_N = !Q;
endmodule
