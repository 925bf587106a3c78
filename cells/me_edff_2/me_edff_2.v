// me_edff_2: positive-edge error flop (Razor style), double height, twice the
// Q drive of me_edff_1 (same function).
// Q = D sampled at the rising edge of CLK (static master-slave flop).
// A shadow latch (SH) is transparent while CLK is high and holds while CLK is
// low, so it holds the value D had at the falling edge of CLK.
// ERR is 0 while CLK is high (comparator precharged) and Q ^ SH while CLK is
// low (comparator evaluated at the falling edge): data that arrives after the
// rising edge but before the falling edge is missed by Q, caught by SH and
// raises ERR for the following low phase.  ERR is valid at the end of the low
// phase and cleared by the next rising edge.
// Min-delay (hold) constraint: D must not change from the rising edge until
// the falling edge of CLK (the CLK high width, plus the hold time) except as a
// late arrival that is meant to be flagged.
// Delays are zero here and annotated from the Liberty tables through SDF.
`timescale 1ns/1ps
`celldefine
module me_edff_2 (
    output reg Q,
    output reg ERR,
    input CLK,
    input D
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg notifier;
    reg SH;
    initial begin Q = 1'bx; SH = 1'bx; ERR = 1'bx; end
    always @(posedge CLK) Q <= D;
    always @(CLK or D) if (CLK === 1'b1) SH = D; else if (CLK !== 1'b0) SH = 1'bx;
    always @(CLK) begin
        if (CLK === 1'b1) ERR = 1'b0;
        else if (CLK === 1'b0) ERR = Q ^ SH;
        else ERR = 1'bx;
    end
    always @(notifier) begin Q = 1'bx; ERR = 1'bx; end
    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge CLK => (ERR +: 1'b1)) = (0:0:0, 0:0:0);
        (posedge CLK => (ERR -: 1'b1)) = (0:0:0, 0:0:0);
        $setup(D, posedge CLK, 0:0:0, notifier);
        $hold(posedge CLK, D, 0:0:0, notifier);
        $setup(D, negedge CLK, 0:0:0, notifier);
        $hold(negedge CLK, D, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine
