// me_tdlat_1: transition-detecting time-borrowing latch, double height.
// Q: a static latch, transparent while CLK is high (Q follows D: a path may borrow
// time into the high phase), holding while CLK is low.
// ERR: rises when D makes a transition while CLK is high (data arriving after the
// rising edge) and stays high until CLK falls, which clears it (the dynamic node is
// precharged while CLK is low).  A transition while CLK is low does not set ERR.
// ERR is valid at the end of the CLK high phase.  The circuit also flags a
// transition a short window before the rising edge (the detector pulse still
// overlapping the edge), and may miss one in the last few hundred ps before the
// falling edge; this zero-delay model flags exactly the transitions while CLK is
// high (the windows are in the datasheet).  Q and ERR are unknown from power-up
// until the first CLK high (Q) / CLK low (ERR).
// Delays are zero here and annotated from the Liberty tables through SDF.
`timescale 1ns/1ps
`celldefine
module me_tdlat_1 (
    input CLK,
    input D,
    output reg Q,
    output reg ERR
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg notifier;
    initial begin Q = 1'bx; ERR = 1'bx; end
    // storage latch
    always @(D or CLK) begin
        if (CLK === 1'b1) Q = D;
        else if (CLK !== 1'b0 && Q !== D) Q = 1'bx;   // CLK unknown: only an equal D keeps Q
    end
    // transition detector: a D event while CLK is high sets ERR
    always @(D) begin
        if (CLK === 1'b1) ERR = 1'b1;
        else if (CLK !== 1'b0 && ERR !== 1'b1) ERR = 1'bx;
    end
    // precharge: CLK low clears ERR
    always @(CLK) begin
        if (CLK === 1'b0) ERR = 1'b0;
        else if (CLK !== 1'b1 && ERR !== 1'b0) ERR = 1'bx;
    end
    always @(notifier) Q = 1'bx;
    specify
        (D => Q) = (0:0:0, 0:0:0);
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (D => ERR) = (0:0:0, 0:0:0);
        (posedge CLK => (ERR +: 1'b1)) = (0:0:0, 0:0:0);
        (negedge CLK => (ERR +: 1'b0)) = (0:0:0, 0:0:0);
        $setuphold(negedge CLK, D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine
