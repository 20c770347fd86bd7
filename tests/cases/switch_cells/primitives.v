// the switch cells use only Verilog's own gates
