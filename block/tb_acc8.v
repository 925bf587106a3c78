// tb_acc8: gate-level test of the routed acc8 netlist (kit Verilog models with
// -DFUNCTIONAL -DUNIT_DELAY=#1, meterflop models from lib/meterflop.v).
// Clocks as in block/acc8.sdc: 20 ns period, CLK rising at 5 + 20 n and falling
// 10 ns later; CLK_E1 high from 2 to 9.5 ns after the falling edge, CLK_E2 from
// 4 to 9.3 ns after it.
// Vector set: IN = 0, 255, 1, 128, 85, 170, 127, 1, then 248 values of a 16-bit
// LFSR (x^16+x^14+x^13+x^11+1, seed 16'hACE1, low byte), each applied 3 ns
// after the falling CLK edge.  RST_N is low for the first two edges (ACC
// cleared synchronously) and released in a low phase.
// Checks, every cycle after reset, 8 ns after the falling edge (CLK_E2 high),
// after the next IN was applied at 3 ns:
// ACC equals the reference sum (mod 256) of the IN values present at the rising
// edges; COUT its carry-out, OVF its signed overflow; ZERO = (ACC == 0) in
// cycles with data on time; ERR is 0 in every cycle whose IN was still during
// the high phase.
// Late data: in eight cycles, one per bit b = 0..7, IN is changed to IN ^ (1<<b)
// 2 ns after the rising edge (inside the high phase): the error flops keep the
// early sum, their shadow latches take the late one, and ERR must be 1 in that
// cycle (and 0 again in the next); ERR_STICKY must be 0 before the first such
// cycle and 1 from it on.
// Prints "PASS acc8 sim ..." or "FAIL acc8 sim ...".
`timescale 1ns/1ps
module tb_acc8;
    reg CLK = 0, CLK_E1 = 0, CLK_E2 = 0, RST_N = 0;
    reg [7:0] IN = 0;
    wire [7:0] ACC;
    wire COUT, OVF, ZERO, ERR, ERR_STICKY;
    acc8 dut (.CLK(CLK), .CLK_E1(CLK_E1), .CLK_E2(CLK_E2), .RST_N(RST_N), .IN(IN), .ACC(ACC),
              .COUT(COUT), .OVF(OVF), .ZERO(ZERO), .ERR(ERR), .ERR_STICKY(ERR_STICKY));
    initial begin
        #5;
        forever begin
            CLK = 1; #10 CLK = 0; #2 CLK_E1 = 1; #2 CLK_E2 = 1; #5.3 CLK_E2 = 0; #0.2 CLK_E1 = 0; #0.5;
        end
    end

    reg [7:0] ref_acc = 0, in_at_edge;
    reg ref_cout = 0, ref_ovf = 0;
    reg [8:0] s9;
    reg [15:0] lfsr = 16'hACE1;
    integer cyc, nerr_sum = 0, nerr_flag = 0, nerr_false = 0, nerr_miss = 0, nerr_sticky = 0, nlate = 0, nchk = 0, b;
    reg late, late_prev;
    reg [7:0] fixed [0:7];
    // results of the previous rising edge, checked 8 ns after the falling edge
    task check;
        begin
            nchk = nchk + 1;
            if (ACC !== ref_acc) begin
                nerr_sum = nerr_sum + 1;
                if (nerr_sum < 5) $display("cycle %0d: ACC %h expected %h", cyc, ACC, ref_acc);
            end
            if (COUT !== ref_cout || OVF !== ref_ovf || (!late_prev && ZERO !== (ref_acc == 0))) begin
                nerr_flag = nerr_flag + 1;
                if (nerr_flag < 5) $display("cycle %0d: COUT %b OVF %b ZERO %b, expected %b %b %b", cyc, COUT, OVF, ZERO, ref_cout, ref_ovf, ref_acc == 0);
            end
            if (ERR_STICKY !== (nlate > 0)) begin
                nerr_sticky = nerr_sticky + 1;
                if (nerr_sticky < 5) $display("cycle %0d: ERR_STICKY = %b after %0d late cycles", cyc, ERR_STICKY, nlate);
            end
            if (late_prev && ERR !== 1'b1) begin
                nerr_miss = nerr_miss + 1;
                $display("cycle %0d: late data on bit %0d, ERR = %b (expected 1)", cyc, b, ERR);
            end
            if (!late_prev && ERR !== 1'b0) begin
                nerr_false = nerr_false + 1;
                if (nerr_false < 5) $display("cycle %0d: ERR = %b with data on time", cyc, ERR);
            end
        end
    endtask
    initial begin
        fixed[0] = 0; fixed[1] = 255; fixed[2] = 1; fixed[3] = 128; fixed[4] = 85; fixed[5] = 170;
        fixed[6] = 127; fixed[7] = 1;
        // RST_N low over the first two rising edges (5, 25), released 3 ns after the falling edge at 35
        #38 RST_N = 1;
        for (cyc = 0; cyc < 256; cyc = cyc + 1) begin
            // 3 ns after a falling edge: the next IN, then (at 8 ns) the previous edge's results
            if (cyc < 8) IN = fixed[cyc];
            else begin
                lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                IN = lfsr[7:0];
            end
            if (cyc > 0) begin #5 check; end
            late = (cyc >= 20) && (cyc % 25 == 0) && (nlate < 8);
            @(posedge CLK); in_at_edge = IN;
            if (late) begin
                b = nlate;
                #2 IN = IN ^ (8'd1 << b);   // late data: inside the high phase
                nlate = nlate + 1;
            end
            late_prev = late;
            s9 = ref_acc + in_at_edge;
            ref_cout = s9[8];
            ref_ovf = (ref_acc[7] == in_at_edge[7]) && (s9[7] != ref_acc[7]);
            ref_acc = s9[7:0];
            @(negedge CLK); #3;
        end
        #5 check;
        if (nlate != 8) $display("FAIL acc8 sim: only %0d late-data cycles ran", nlate);
        else if (nerr_sum || nerr_flag || nerr_false || nerr_miss || nerr_sticky)
            $display("FAIL acc8 sim: %0d of %0d sums wrong, %0d wrong COUT/OVF/ZERO, %0d false ERR, %0d late data missed, %0d wrong ERR_STICKY", nerr_sum, nchk, nerr_flag, nerr_false, nerr_miss, nerr_sticky);
        else
            $display("PASS acc8 sim: %0d cycles summed right (COUT, OVF, ZERO right), ERR 0 on time and 1 on all %0d late-data cycles (bits 0-7), ERR_STICKY 0 before the first and 1 after it", nchk, nlate);
        $finish;
    end
endmodule
