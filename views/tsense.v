// Black box of the tsense temperature front end for a digital flow.
(* blackbox *)
module tsense (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  EN,
    output VBE,
    output VBE8
);
endmodule
