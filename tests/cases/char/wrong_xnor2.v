// acrl_xnor2_1 model with the wrong function
module acrl_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = A ^ B;
endmodule
