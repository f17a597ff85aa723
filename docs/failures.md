# Design failures: what failed, its cause, its fix

1. **dc bench voided at every corner (first joined run).** What failed: `signoff run
   signoff/lavrin.toml`, bench dc, tt: ngspice "Undefined parameter [rl]". Cause: a block
   passes a size through a subcircuit parameter that the netlist given to the run does not
   define. Fix: open; sizes go in as numbers in the block files (pending: offset).
