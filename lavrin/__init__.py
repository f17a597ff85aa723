"""lavrin: measurement software and ideal loop model of the lavrin CT sigma-delta modulator."""
