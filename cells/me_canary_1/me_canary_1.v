// me_canary_1: positive-edge canary flop, double height.
// Q = D sampled at the rising edge of CLK (static master-slave flop).
// A canary latch samples DDN, D inverted and delayed by a built-in delay line
// (one minimum inverter stacked three high), at the same rising edge.  WARN is 0 while CLK is
// low (comparator precharged) and (master xor canary) while CLK is high: it
// rises in the high phase after an edge at which D arrived within the
// built-in delay before Q's setup time (Q is still right; the delayed copy
// missed the edge).  WARN is valid at the end of the high phase and cleared by
// the falling edge.
// Zero delays here: the canary's setup time (Q's setup plus the built-in
// delay) is the limit of the second $setup check, annotated from SDF; its
// violation raises WARN for that cycle (Q is then still the new data unless
// the first $setup check is violated too).
`timescale 1ns/1ps
`celldefine
module me_canary_1 (
    output reg Q,
    output reg WARN,
    input CLK,
    input D
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg notifier;
    reg canary_ntf;
    reg miss;
    initial begin Q = 1'bx; WARN = 1'bx; miss = 1'b0; end
    always @(posedge CLK) Q <= D;
    always @(canary_ntf) miss = 1'b1;
    always @(CLK) begin
        if (CLK === 1'b0) begin WARN = 1'b0; miss = 1'b0; end
        else if (CLK === 1'b1) WARN = miss;
        else WARN = 1'bx;
    end
    always @(miss) if (CLK === 1'b1) WARN = miss;
    always @(notifier) begin Q = 1'bx; WARN = 1'bx; end
    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (posedge CLK => (WARN +: 1'b1)) = (0:0:0, 0:0:0);
        (negedge CLK => (WARN -: 1'b1)) = (0:0:0, 0:0:0);
        $setup(D, posedge CLK, 0:0:0, notifier);
        $hold(posedge CLK, D, 0:0:0, notifier);
        $setup(D, posedge CLK, 0:0:0, canary_ntf);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine
