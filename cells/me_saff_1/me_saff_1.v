// me_saff_1: sense-amplifier flip-flop (SSDL-style precharged sense amplifier
// and a NAND set-reset latch), double height.  Q takes D at the rising edge of
// CLK; Q_N is its complement.  While CLK is low the sense amplifier precharges
// (its outputs SN and RN high) and the latch holds Q and Q_N; while CLK is high
// the decision made at the edge is held whatever D does.  Q and Q_N are unknown
// from power-up until the first clock edge.
// Delays are zero here and annotated from the Liberty tables through SDF.
`timescale 1ns/1ps
`celldefine
module me_saff_1 (
    input CLK,
    input D,
    output reg Q,
    output reg Q_N
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    reg notifier;
    initial begin Q = 1'bx; Q_N = 1'bx; end
    always @(posedge CLK) begin
        if (D === 1'b0 || D === 1'b1) begin Q = D; Q_N = ~D; end
        else begin Q = 1'bx; Q_N = 1'bx; end
    end
    always @(CLK) if (CLK !== 1'b0 && CLK !== 1'b1) begin Q = 1'bx; Q_N = 1'bx; end
    always @(notifier) begin Q = 1'bx; Q_N = 1'bx; end
    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (posedge CLK => (Q_N -: D)) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold(posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width(posedge CLK, 0:0:0, 0, notifier);
        $width(negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine
