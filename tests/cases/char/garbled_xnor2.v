// acrl_xnor2_1 model cut short
module acrl_xnor2_1 (A, B, Y);
  input A;
  assign Y = 
