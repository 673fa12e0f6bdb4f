"""Hand-over views: datasheet (and, with milestones 3-4, symbol, LEF, Verilog-A)."""
