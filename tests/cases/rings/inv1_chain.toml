description = "seven lpflow_clkinvkapwr_1 stages on met1, with the output buffer on n4"
opened = "n0"

stages = [
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n0", output = "n1"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n1", output = "n2"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n2", output = "n3"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n3", output = "n4"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n4", output = "n5"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n5", output = "n6"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n6", output = "n0"},
]

fanout = [
    {cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", net = "n4", branch = 8.0, load_ff = 20.0},
]

[nets]
n0 = {layer = "met1", length = 30.0}
n1 = {layer = "met1", length = 12.0}
n2 = {layer = "met1", length = 12.0}
n3 = {layer = "met1", length = 12.0}
n4 = {layer = "met1", length = 20.0}
n5 = {layer = "met1", length = 12.0}
n6 = {layer = "met1", length = 12.0}
