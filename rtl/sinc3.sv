// sinc3: third-order CIC decimator by R = 64 for the lavrin 1-bit stream.
//
// Input d is the modulator's bit, coded as x = +1 for d = 1 and x = -1 for d = 0.
// Three integrators run at the clock rate; every R-th clock their sum is taken down
// to the output rate through three combs (differential delay 1):
//     H(z) = ((1 - z^-R) / (1 - z^-1))^3,  DC gain R^3 = 2^18.
// A full-scale stream reaches +-262144, which needs 20 bits signed (19 cannot hold
// +2^18). Every register is W bits wide and wraps: two's-complement wrap in the
// integrators cancels in the combs (Hogenauer), so the output is exact whenever the
// true output fits in W bits, which W = 20 guarantees for R = 64 and |x| = 1.
//
// Timing: x[n] is taken at clock edge n after reset. At the edge that takes
// x[(m+1) R - 1], y becomes output m and valid is high for that one clock:
//     y[m] = sum_{j=0}^{3R-3} h[j] x[(m+1) R - 1 - j],  h = boxcar(R) * boxcar(R) * boxcar(R),
// with x = 0 before reset is released (the first two outputs are the filter's start).
// Reset is synchronous and clears every register.

module sinc3 #(
    parameter int R = 64,              // decimation ratio
    parameter int W = 20               // register and output width (design review R13)
) (
    input  logic                clk,   // modulator clock, 12.8 MHz
    input  logic                rst,   // synchronous reset, active high
    input  logic                d,     // 1-bit stream: 1 -> +1, 0 -> -1
    output logic signed [W-1:0] y,     // decimated output, one sample every R clocks
    output logic                valid  // high for the one clock in which y is new
);

    localparam int CW = $clog2(R);

    // integrators (clock rate)
    logic signed [W-1:0] i1, i2, i3;
    logic signed [W-1:0] i1_n, i2_n, i3_n;
    logic signed [W-1:0] x;

    // decimation counter
    logic [CW-1:0] cnt;
    logic          last;

    // combs (output rate): delayed copies of each comb input
    logic signed [W-1:0] s_d, c1_d, c2_d;
    logic signed [W-1:0] c1, c2, c3;

    assign x    = d ? W'(1) : -W'(1);
    assign i1_n = i1 + x;
    assign i2_n = i2 + i1_n;
    assign i3_n = i3 + i2_n;
    assign last = (cnt == CW'(R - 1));

    assign c1 = i3_n - s_d;
    assign c2 = c1 - c1_d;
    assign c3 = c2 - c2_d;

    always_ff @(posedge clk) begin
        if (rst) begin
            i1    <= '0;
            i2    <= '0;
            i3    <= '0;
            cnt   <= '0;
            s_d   <= '0;
            c1_d  <= '0;
            c2_d  <= '0;
            y     <= '0;
            valid <= 1'b0;
        end else begin
            i1    <= i1_n;
            i2    <= i2_n;
            i3    <= i3_n;
            cnt   <= last ? '0 : cnt + 1'b1;
            valid <= last;
            if (last) begin
                s_d  <= i3_n;
                c1_d <= c1;
                c2_d <= c2;
                y    <= c3;
            end
        end
    end

endmodule
