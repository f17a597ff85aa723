`timescale 1ns / 1fs
// lavrin_loop_run: runs the loop model for a number of clocks from a DC or sine input and
// writes its bitstream file (format v1 of lavrin/measure.py: a header, then `k d x1` a
// line, d = +1 / -1, x1 in volts at CLK rise k).
//   +params=FILE +seed=N      the model's parameters and noise seed (model/lavrin_loop.sv)
//   +clocks=N +out=FILE       clocks to run, bitstream file
//   +dc=V +amp=V +freq=HZ     input u(t) = dc + amp sin(2 pi freq t), differential volts
// CLK rises first at 1 ns (after the model's set-up), then every t_clk; each clock is
// written half a period after its rise.

module lavrin_loop_run;
  logic clk = 0;
  real u_dc = 0.0, u_amp = 0.0, u_freq = 0.0;
  logic d;
  real x1_rise;
  int k;
  lavrin_loop dut (.clk(clk), .u_dc(u_dc), .u_amp(u_amp), .u_freq(u_freq), .d(d),
                   .x1_rise(x1_rise), .k(k));

  initial begin
    string out;
    int clocks, fd, n;
    real t_ns;
    if (!$value$plusargs("clocks=%d", clocks) || clocks < 1)
      $fatal(1, "lavrin_loop_run: give +clocks=N (N >= 1)");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "lavrin_loop_run: give +out=FILE");
    if (!$value$plusargs("dc=%f", u_dc)) u_dc = 0.0;
    if (!$value$plusargs("amp=%f", u_amp)) u_amp = 0.0;
    if (!$value$plusargs("freq=%f", u_freq)) u_freq = 0.0;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "lavrin_loop_run: cannot write '%s'", out);
    #1;
    t_ns = dut.t_clk * 1e9;
    $fwrite(fd, "# lavrin bitstream v1 clocks=%0d\n", clocks);
    for (n = 0; n < clocks; n++) begin
      #(1.0 + n * t_ns - $realtime) clk = 1;
      #(1.0 + (n + 0.5) * t_ns - $realtime) clk = 0;
      $fwrite(fd, "%0d %s %.9e\n", n, d ? "+1" : "-1", x1_rise);
    end
    $fclose(fd);
    $finish;
  end
endmodule
