// Top level that places the tsense black box with its signal pins on ports.
module sensor_top (EN, VBE, VBE8);
  input EN;
  output VBE;
  output VBE8;

  tsense sensor (.EN(EN), .VBE(VBE), .VBE8(VBE8));
endmodule
