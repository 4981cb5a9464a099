"""Post-processing of the channel's ngspice benches."""
