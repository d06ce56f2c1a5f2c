module cmlbuf_x1_ng (A, A_N, Y, Y_N, VBN, VDD, VSS);
  input A, A_N;
  output Y, Y_N;
  inout VBN, VDD, VSS;

  assign Y = A;
  assign Y_N = !A;
endmodule
