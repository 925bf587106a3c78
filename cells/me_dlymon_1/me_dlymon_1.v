// me_dlymon_1: canary delay element.  X = A, delayed (four inverting stages,
// about 0.2 ns at tt with a light load); no other function.  Meant to sit in
// front of a canary flop's D so that the canary misses before the main flop.
// Delays are zero here and annotated from the Liberty tables through SDF.
`timescale 1ns/1ps
`celldefine
module me_dlymon_1 (
    output X,
    input A
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    buf (X, A);
    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine
