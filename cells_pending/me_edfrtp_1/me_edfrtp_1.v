// me_edfrtp_1: Razor-style error flop with asynchronous active-low reset,
// double height.  Q takes D at the rising edge of CLK.  A shadow latch,
// transparent while CLK is high, follows D during the high phase and holds
// while CLK is low.  ERR is the comparison of Q with the shadow latch SH made
// by a dynamic comparator: ERR = 0 while CLK is high (precharge), ERR = Q ^ SH
// while CLK is low (evaluate); it is valid at the end of the low phase.  D
// arriving after the rising edge but while CLK is still high is missed by Q,
// caught by SH and raises ERR in the following low phase.
// RESET_B low clears master, slave (Q = 0) and shadow latch (SH = 0)
// asynchronously and dominates; ERR is 0 during reset.
// Delays are zero here and annotated from the Liberty tables through SDF.
`timescale 1ns/1ps
`celldefine
module me_edfrtp_1 (
    output reg Q,
    output reg ERR,
    input CLK,
    input D,
    input RESET_B
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg SH;
    reg notifier;       // main flop checks: Q becomes X
    reg notifier_sh;    // shadow latch checks: SH (and with it ERR) becomes X
    wire rst_off = (RESET_B === 1'b1);
    initial begin Q = 1'bx; SH = 1'bx; ERR = 1'bx; end
    // main flop and shadow latch
    always @(posedge CLK or negedge RESET_B) begin
        if (RESET_B === 1'b0) Q <= 1'b0;
        else if (RESET_B === 1'b1) Q <= D;
        else Q <= 1'bx;
    end
    always @(CLK or D or RESET_B) begin
        if (RESET_B === 1'b0) SH = 1'b0;
        else if (RESET_B !== 1'b1) SH = 1'bx;
        else if (CLK === 1'b1) SH = D;
        else if (CLK !== 1'b0) SH = 1'bx;
    end
    // comparator: precharged while CLK is high, Q ^ SH while CLK is low
    always @(CLK or Q or SH or RESET_B) begin
        if (RESET_B === 1'b0) ERR = 1'b0;
        else if (CLK === 1'b1) ERR = 1'b0;
        else if (CLK === 1'b0) ERR = Q ^ SH;
        else ERR = 1'bx;
    end
    always @(notifier) Q = 1'bx;
    always @(notifier_sh) SH = 1'bx;
    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge RESET_B => (Q +: 1'b0)) = (0:0:0, 0:0:0);
        (negedge CLK => (ERR +: 1'b1)) = (0:0:0, 0:0:0);
        (posedge CLK => (ERR +: 1'b0)) = (0:0:0, 0:0:0);
        (negedge RESET_B => (ERR +: 1'b0)) = (0:0:0, 0:0:0);
        $setup(D, posedge CLK &&& rst_off, 0:0:0, notifier);
        $hold(posedge CLK, D &&& rst_off, 0:0:0, notifier);
        $setup(D, negedge CLK &&& rst_off, 0:0:0, notifier_sh);
        $hold(negedge CLK, D &&& rst_off, 0:0:0, notifier_sh);
        $recovery(posedge RESET_B, posedge CLK, 0:0:0, notifier);
        $removal(posedge RESET_B, posedge CLK, 0:0:0, notifier);
        $width(posedge CLK &&& rst_off, 0:0:0, 0, notifier);
        $width(negedge CLK &&& rst_off, 0:0:0, 0, notifier);
        $width(negedge RESET_B, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine
