// Reset bench of sinc3: every register starts unknown (Icarus's x), d is unknown while
// reset is first held, then a seeded pseudo-random stream runs; a second reset falls in
// the middle of a decimation period. From the first clock edge with reset high, each
// output (y, valid) is checked for x or z at every clock, half a clock after the edge.
// Prints unknown_outputs = N and outputs_checked = M (tb/decimator.py reset).
`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam real TCLK = 78.125;     // 12.8 MHz
    localparam int  R    = 64;

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic               d   = 1'bx;
    logic signed [19:0] y;
    logic               valid;

    sinc3 dut (.clk(clk), .rst(rst), .d(d), .y(y), .valid(valid));

    always #(TCLK / 2.0) clk = ~clk;

    integer seed = 7;
    integer checked = 0;
    integer unknown = 0;
    integer strobes = 0;
    logic   armed = 1'b0;

    // check on every falling edge once reset has met a rising edge
    always @(posedge clk) if (rst === 1'b1) armed <= 1'b1;
    always @(negedge clk) if (armed) begin
        checked = checked + 2;
        if ($isunknown(y))     unknown = unknown + 1;
        if ($isunknown(valid)) unknown = unknown + 1;
        if (valid === 1'b1)    strobes = strobes + 1;
    end

    // n rising edges with a fresh bit before each (d is set at the falling edge)
    task automatic run_clocks(input int n);
        repeat (n) begin
            @(negedge clk);
            d = $random(seed);
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);     // reset held two edges with d unknown
        @(negedge clk);
        rst = 1'b0;
        d = $random(seed);
        run_clocks(8 * R + 5);
        rst = 1'b1;                    // a second reset, mid-period, for one edge
        @(negedge clk);
        rst = 1'b0;
        run_clocks(8 * R);
        @(negedge clk);
        $display("valid_strobes = %0d", strobes);
        $display("outputs_checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
