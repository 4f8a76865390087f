// Self-checking testbench for lna_ctrl (RTL, gate-level netlist or a mutant: same module name).
// Exits through $fatal (non-zero) on the first mismatch; prints "LNA_CTRL_TB PASS" at the end.
// Inputs change on the falling clock edge; outputs are checked 5 ns after edges.
`timescale 1ns/1ps
module lna_ctrl_tb;
    localparam real TCLK = 50.0;          // 20 MHz
    reg clk = 0, sdata = 0, latch = 0, rst_n = 1;   // rst_n falls at 0.5 ns (power-up reset)
    wire [1:0] gain;
    wire bias_en;
    integer nchk = 0;
    reg [2:0] cur;        // outputs expected now
    integer k, n;
    reg [3:0] w;

    lna_ctrl dut (.clk(clk), .sdata(sdata), .latch(latch), .rst_n(rst_n),
                  .gain(gain), .bias_en(bias_en));

    always #(TCLK/2) clk = ~clk;

    task check(input [2:0] exp, input [8*40-1:0] what);
        begin
            nchk = nchk + 1;
            if ({bias_en, gain} !== exp) begin
                $display("FAIL at %t (%0s): {bias_en,gain} = %b, expected %b",
                         $time, what, {bias_en, gain}, exp);
                $fatal(1, "lna_ctrl_tb: mismatch");
            end
        end
    endtask

    // shift a 4-bit word MSB first with latch low, outputs must keep 'keep' meanwhile
    task shift_word(input [3:0] w, input [2:0] keep);
        integer i;
        begin
            for (i = 3; i >= 0; i = i - 1) begin
                @(negedge clk); latch = 0; sdata = w[i];
                @(posedge clk); #5 check(keep, "during shift");
            end
        end
    endtask

    task do_latch(input [2:0] exp);
        begin
            @(negedge clk); latch = 1; sdata = ~sdata;
            #1 check(cur, "latch before edge");      // no change before the clock edge
            @(posedge clk); #5 check(exp, "after latch");
            @(negedge clk); latch = 0;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);
        if ($test$plusargs("vcd")) begin $dumpfile("lna_ctrl_tb.vcd"); $dumpvars(0, lna_ctrl_tb); end
        // 1. reset state: bias on, full gain
        #0.5 rst_n = 0;
        #1 check(3'b100, "in reset");
        repeat (3) @(posedge clk);
        #5 check(3'b100, "clocked in reset");
        @(negedge clk); rst_n = 1;
        cur = 3'b100;
        // 2. a latch with an empty shift register (reset to 0) gives 000
        do_latch(3'b000); cur = 3'b000;
        // 3. every word (16, reserved bit included): outputs change only at the latch
        for (k = 0; k < 16; k = k + 1) begin
            w = k[3:0] ^ 4'b1010;
            shift_word(w, cur);
            // clocks with latch low and sdata toggling keep the outputs
            do_latch({w[3], w[1:0]}); cur = {w[3], w[1:0]};
        end
        // 4. latch held high for several clocks: shift register frozen, outputs steady
        shift_word(4'b0110, cur);
        @(negedge clk); latch = 1;
        for (n = 0; n < 4; n = n + 1) begin
            @(negedge clk); sdata = n[0];
            @(posedge clk); #5 check(3'b010, "latch held high");
        end
        @(negedge clk); latch = 0; cur = 3'b010;
        // a latch after exactly one more shifted bit: 0110 -> 1101 gives 101 (frozen, not lost)
        sdata = 1;
        @(posedge clk); #5 check(cur, "one bit shifted");
        do_latch(3'b101); cur = 3'b101;
        // 5. sdata and latch glitches without a clock edge change nothing
        @(negedge clk); #2 sdata = 1; #2 latch = 1; #2 latch = 0; #2 sdata = 0; #1 check(cur, "glitch");
        // 6. asynchronous reset in the middle of a word
        shift_word(4'b0011, cur);
        @(negedge clk); #7 rst_n = 0; #1 check(3'b100, "async reset");
        @(negedge clk); rst_n = 1; cur = 3'b100;
        // after reset the shift register is empty: a partial word shifts in as zeros-padded
        shift_word(4'b1011, cur);
        do_latch(3'b111); cur = 3'b111;
        // 7. bias off, gain_lo set, then back on
        shift_word(4'b0001, cur); do_latch(3'b001); cur = 3'b001;
        shift_word(4'b1000, cur); do_latch(3'b100); cur = 3'b100;
        $display("LNA_CTRL_TB PASS (%0d checks)", nchk);
        $finish;
    end
endmodule
