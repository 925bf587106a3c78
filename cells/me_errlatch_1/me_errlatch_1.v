// me_errlatch_1: sticky error latch, double height.  Q rises while E and CLK
// are both high with CLR_B high (level-sensitive set: E is sampled while CLK is
// high); Q then stays high until CLR_B goes low.  CLR_B low clears Q
// asynchronously and dominates: Q = 0 while CLR_B is low, whatever E and CLK.
// Releasing CLR_B while E and CLK are still high sets Q again.  Q is unknown
// from power-up until the first clear (or set).
// Delays are zero here and annotated from the Liberty tables through SDF.
`timescale 1ns/1ps
`celldefine
module me_errlatch_1 (
    output reg Q,
    input E,
    input CLK,
    input CLR_B
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg notifier;
    wire set_en = E & CLR_B;        // condition of the CLK overlap width check
    wire clk_en = CLK & CLR_B;      // condition of the E overlap width check
    initial Q = 1'bx;
    always @(E or CLK or CLR_B) begin : eval
        reg set;
        set = E & CLK;              // 1, 0 or x (computed here: no race with the inputs)
        if (CLR_B === 1'b0) Q = 1'b0;
        else if (CLR_B === 1'b1) begin
            if (set === 1'b1) Q = 1'b1;
            else if (set !== 1'b0 && Q !== 1'b1) Q = 1'bx;   // a set that may or may not happen
        end else begin
            // CLR_B unknown: only a 0 with no set pending survives
            if (!(Q === 1'b0 && set === 1'b0)) Q = 1'bx;
        end
    end
    always @(notifier) Q = 1'bx;
    specify
        (posedge E => (Q +: 1'b1)) = (0:0:0, 0:0:0);
        (posedge CLK => (Q +: 1'b1)) = (0:0:0, 0:0:0);
        (negedge CLR_B => (Q +: 1'b0)) = (0:0:0, 0:0:0);
        $width(posedge CLK &&& set_en, 0:0:0, 0, notifier);
        $width(posedge E &&& clk_en, 0:0:0, 0, notifier);
        $width(negedge CLR_B, 0:0:0, 0, notifier);
        $recovery(posedge CLR_B, negedge CLK &&& E, 0:0:0, notifier);
    endspecify
endmodule
`endcelldefine
