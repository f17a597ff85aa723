// Stream bench of sinc3: drives the bits of a stimulus file into the decimator, one a
// clock after a synchronous reset, and writes every output sample with the index of
// the input bit taken at that edge. tb/decimator.py writes the stimulus, runs this
// bench under Icarus and compares the samples with its own reference.
//   +stim=FILE  one bit a line, 0 or 1
//   +out=FILE   written: "k y" a line for each clock with valid high
`timescale 1ns / 1ps

module sinc3_tb;

    localparam real TCLK = 78.125;     // 12.8 MHz

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic               d   = 1'b0;
    logic signed [19:0] y;
    logic               valid;

    sinc3 dut (.clk(clk), .rst(rst), .d(d), .y(y), .valid(valid));

    always #(TCLK / 2.0) clk = ~clk;

    string stim_name, out_name;
    integer fin, fout, code, bit_in, k, n_out;

    initial begin
        if (!$value$plusargs("stim=%s", stim_name) || !$value$plusargs("out=%s", out_name)) begin
            $display("error: give +stim=FILE and +out=FILE");
            $fatal(1);
        end
        fin = $fopen(stim_name, "r");
        if (fin == 0) begin
            $display("error: cannot read %s", stim_name);
            $fatal(1);
        end
        fout = $fopen(out_name, "w");
        if (fout == 0) begin
            $display("error: cannot write %s", out_name);
            $fatal(1);
        end
        n_out = 0;
        // reset over four clocks; inputs change half a clock away from the rising edge
        repeat (4) @(posedge clk);
        @(negedge clk);
        rst = 1'b0;
        k = 0;
        forever begin
            code = $fscanf(fin, "%d\n", bit_in);
            if (code != 1) break;
            if (bit_in != 0 && bit_in != 1) begin
                $display("error: stimulus line %0d is not a bit", k + 1);
                $fatal(1);
            end
            d = bit_in[0];
            @(posedge clk);
            #1;
            if (valid === 1'b1) begin
                $fdisplay(fout, "%0d %0d", k, y);
                n_out = n_out + 1;
            end else if (valid !== 1'b0) begin
                $fdisplay(fout, "%0d x", k);
            end
            k = k + 1;
            @(negedge clk);
        end
        $fclose(fin);
        $fclose(fout);
        $display("bits_driven = %0d", k);
        $display("outputs_written = %0d", n_out);
        $finish;
    end

endmodule
