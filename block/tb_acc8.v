// tb_acc8: gate-level test of the routed acc8 netlist (kit Verilog models with
// -DFUNCTIONAL -DUNIT_DELAY=#1, meterflop models from lib/meterflop.v).
// Vector set: IN = 0, 255, 1, 128, 85, 170, then 250 values of a 16-bit LFSR
// (x^16+x^14+x^13+x^11+1, seed 16'hACE1, low byte), each applied 3 ns after the
// falling CLK edge (the first 1 ns after reset release).  Checks, every cycle after reset: ACC equals the reference
// sum (mod 256) of the IN values present at the rising edges; ERR is 0 in the
// low phase of every cycle whose IN was still during the high phase.
// Late data: in eight cycles, one per bit b = 0..7, IN is changed to IN ^ (1<<b)
// 2 ns after the rising edge (inside the high phase): the main flop keeps the
// early sum, the shadow latch takes the late one, and ERR must be 1 in that
// cycle's low phase (and 0 again in the next).
// Prints "PASS acc8 sim ..." or "FAIL acc8 sim ...".
`timescale 1ns/1ps
module tb_acc8;
    reg CLK = 0, RST_N = 0;
    reg [7:0] IN = 0;
    wire [7:0] ACC;
    wire ERR, ERR_STICKY;
    acc8 dut (.CLK(CLK), .RST_N(RST_N), .IN(IN), .ACC(ACC), .ERR(ERR), .ERR_STICKY(ERR_STICKY));
    always #5 CLK = ~CLK;   // 10 ns (zero-delay models: function only), rising edges at 5, 15, ...

    reg [7:0] ref_acc = 0, in_at_edge;
    reg [15:0] lfsr = 16'hACE1;
    integer cyc, nerr_sum = 0, nerr_false = 0, nerr_miss = 0, nerr_sticky = 0, nlate = 0, nchk = 0, b;
    reg late;
    reg [7:0] fixed [0:5];
    initial begin
        fixed[0] = 0; fixed[1] = 255; fixed[2] = 1; fixed[3] = 128; fixed[4] = 85; fixed[5] = 170;
        // reset over the first two cycles, released in a low phase
        #21 RST_N = 1;           // t = 21 (CLK low from 20 to 25)
        for (cyc = 0; cyc < 256; cyc = cyc + 1) begin
            // now in a low phase, 3 ns after a falling edge (1 ns on the first pass)
            if (cyc < 6) IN = fixed[cyc];
            else begin
                lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                IN = lfsr[7:0];
            end
            late = (cyc >= 20) && (cyc % 25 == 0) && (nlate < 8);
            @(posedge CLK); in_at_edge = IN;
            if (late) begin
                b = nlate;
                #2 IN = IN ^ (8'd1 << b);   // late data: inside the high phase
                nlate = nlate + 1;
            end
            ref_acc = ref_acc + in_at_edge;
            @(negedge CLK); #3;             // low phase: ACC and ERR settled
            nchk = nchk + 1;
            if (ACC !== ref_acc) begin
                nerr_sum = nerr_sum + 1;
                if (nerr_sum < 5) $display("cycle %0d: ACC %h expected %h", cyc, ACC, ref_acc);
            end
            if (cyc >= 1) begin
                // the sticky latch: 0 until the first late-data cycle, 1 from then on
                if (ERR_STICKY !== (nlate > 0)) begin
                    nerr_sticky = nerr_sticky + 1;
                    if (nerr_sticky < 5) $display("cycle %0d: ERR_STICKY = %b after %0d late cycles", cyc, ERR_STICKY, nlate);
                end
                if (late && ERR !== 1'b1) begin
                    nerr_miss = nerr_miss + 1;
                    $display("cycle %0d: late data on bit %0d, ERR = %b (expected 1)", cyc, b, ERR);
                end
                if (!late && ERR !== 1'b0) begin
                    nerr_false = nerr_false + 1;
                    if (nerr_false < 5) $display("cycle %0d: ERR = %b with data on time", cyc, ERR);
                end
            end
        end
        if (nlate != 8) $display("FAIL acc8 sim: only %0d late-data cycles ran", nlate);
        else if (nerr_sum || nerr_false || nerr_miss || nerr_sticky)
            $display("FAIL acc8 sim: %0d of %0d sums wrong, %0d false ERR, %0d late data missed, %0d wrong ERR_STICKY", nerr_sum, nchk, nerr_false, nerr_miss, nerr_sticky);
        else
            $display("PASS acc8 sim: %0d cycles summed right, ERR 0 on time and 1 on all %0d late-data cycles (bits 0-7), ERR_STICKY 0 before the first and 1 after it", nchk, nlate);
        $finish;
    end
endmodule
