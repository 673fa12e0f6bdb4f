"""ngspice benches: one control-script template per bench, a short and a full form."""
