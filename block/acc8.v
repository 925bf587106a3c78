// acc8: the demonstration block of meterflop (issue 8, first version).
// An 8-bit accumulator ACC <= ACC + IN on each rising CLK, each bit watched
// razor-style by one of the library's dynamic comparators.
//
// Per bit i:
//   u_q  main flop (kit dfrtp_1), captures d at the rising CLK edge
//   u_s  shadow latch (kit dlxtp_1), transparent while CLK is high: it follows
//        d after the edge, so a d that arrives late (during CLK high) reaches
//        the shadow latch but not the main flop
//   u_l  feedback latch (kit dlxtn_1), transparent while CLK is low: the adder
//        sees the new ACC only after CLK falls, so d is still while CLK is high
//        (this makes the high phase the detection window without a min-delay
//        constraint on the adder)
//   u_c  meterflop comparator, clocked by CLKN (evaluates while CLK is low,
//        when both the flop Q and the shadow latch are still): X = q ^ qs
//   u_m  mismatch = X & ~X_N (kit and2b_1): 0 during precharge (X = X_N = 1)
//        and 0 at the start of evaluate, so no glitch at the evaluate edge
// ERR = OR of the eight mismatches, valid while CLK is low.
// ERR_STICKY: me_errlatch_1 (double height) sets on ERR while CLKN is high (the
// low phase of CLK, when ERR is valid) and holds until RST_N clears it.
// IN must be still while CLK is high (the block's input contract): a change
// of IN while CLK is high is exactly the late data that ERR reports.
//
// The adder is behavioural (yosys maps it to sky130_fd_sc_hd); every other cell
// is instantiated by name.  Comparator per bit: COMP0..COMP3 for bits i and i+4 (-DCOMPk=cell).
`ifndef COMP0
`define COMP0 me_dcvsl_xor2_1
`endif
`ifndef COMP1
`define COMP1 me_dcsl_xor2_1
`endif
`ifndef COMP2
`define COMP2 me_ssdl_xor2_1
`endif
// me_edcvsl_xor2_1 is not used yet: OpenROAD's detailed router finds no access
// point on its B pin (li1 only, met1 above it taken by CLK and OBS; DRT-0073,
// also with li1 as a routing layer).
`ifndef COMP3
`define COMP3 me_npmix_xor2_1
`endif
module acc8 (
    input        CLK,
    input        RST_N,
    input  [7:0] IN,
    output [7:0] ACC,
    output       ERR,
    output       ERR_STICKY
);
    wire [7:0] q, qs, l, d, x, xn, m;
    wire clkn;

    assign d = l + IN;
    assign ACC = q;
    assign ERR = |m;

    sky130_fd_sc_hd__clkinv_1 u_clkn (.A(CLK), .Y(clkn));

    me_errlatch_1 u_errl (.E(ERR), .CLK(clkn), .CLR_B(RST_N), .Q(ERR_STICKY));

    genvar i;
    generate for (i = 0; i < 8; i = i + 1) begin : bit
        sky130_fd_sc_hd__dfrtp_1 u_q (.CLK(CLK), .D(d[i]), .RESET_B(RST_N), .Q(q[i]));
        sky130_fd_sc_hd__dlxtp_1 u_s (.GATE(CLK), .D(d[i]), .Q(qs[i]));
        sky130_fd_sc_hd__dlxtn_1 u_l (.GATE_N(CLK), .D(q[i]), .Q(l[i]));
        sky130_fd_sc_hd__and2b_1 u_m (.A_N(xn[i]), .B(x[i]), .X(m[i]));
        if (i % 4 == 0) begin : c
            `COMP0 u_c (.A(q[i]), .B(qs[i]), .CLK(clkn), .X(x[i]), .X_N(xn[i]));
        end else if (i % 4 == 1) begin : c
            `COMP1 u_c (.A(q[i]), .B(qs[i]), .CLK(clkn), .X(x[i]), .X_N(xn[i]));
        end else if (i % 4 == 2) begin : c
            `COMP2 u_c (.A(q[i]), .B(qs[i]), .CLK(clkn), .X(x[i]), .X_N(xn[i]));
        end else begin : c
            `COMP3 u_c (.A(q[i]), .B(qs[i]), .CLK(clkn), .X(x[i]), .X_N(xn[i]));
        end
    end endgenerate
endmodule
