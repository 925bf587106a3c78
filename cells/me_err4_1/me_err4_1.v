// me_err4_1: dynamic DCVSL OR4 with complementary outputs, collecting ERR signals.
// Precharge (CLK=0): X = X_N = 1.  Evaluate (CLK=1): X = A | B | C | D, X_N = ~X,
// decided at the rising edge of CLK; A..D must be stable from the setup time
// before that edge until CLK falls (a dynamic gate cannot recover a node it has
// discharged).  An input change during evaluate makes both outputs X.
// Delays are zero here and annotated from the Liberty tables through SDF.
`timescale 1ns/1ps
`celldefine
module me_err4_1 (
    output reg X,
    output reg X_N,
    input A,
    input B,
    input C,
    input D,
    input CLK
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg notifier;
    always @(CLK) begin
        if (CLK === 1'b0) begin
            X = 1'b1; X_N = 1'b1;
        end else if (CLK !== 1'b1) begin
            X = 1'bx; X_N = 1'bx;
        end
    end
    always @(posedge CLK) begin
        X = A | B | C | D;
        X_N = ~(A | B | C | D);
    end
    always @(A or B or C or D) if (CLK === 1'b1) begin X = 1'bx; X_N = 1'bx; end
    always @(notifier) begin X = 1'bx; X_N = 1'bx; end
    specify
        (posedge CLK => (X +: A | B | C | D)) = (0:0:0, 0:0:0);
        (posedge CLK => (X_N -: A | B | C | D)) = (0:0:0, 0:0:0);
        (negedge CLK => (X +: 1'b1)) = (0:0:0, 0:0:0);
        (negedge CLK => (X_N +: 1'b1)) = (0:0:0, 0:0:0);
        $setup(A, posedge CLK, 0:0:0, notifier);
        $setup(B, posedge CLK, 0:0:0, notifier);
        $setup(C, posedge CLK, 0:0:0, notifier);
        $setup(D, posedge CLK, 0:0:0, notifier);
        $hold(negedge CLK, A, 0:0:0, notifier);
        $hold(negedge CLK, B, 0:0:0, notifier);
        $hold(negedge CLK, C, 0:0:0, notifier);
        $hold(negedge CLK, D, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine
