// Black box of a three-port front end.
(* blackbox *)
module tsense (
`ifdef USE_POWER_PINS
    inout  VDD,
`endif
    output EN,
    output VBE
);
endmodule
