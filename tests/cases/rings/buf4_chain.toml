description = "four lpflow_clkbufkapwr_4 stages closed by one lpflow_clkinvkapwr_8"
opened = "n0"

stages = [
    {cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", input = "n0", output = "n1"},
    {cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", input = "n1", output = "n2"},
    {cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", input = "n2", output = "n3"},
    {cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", input = "n3", output = "n4"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", input = "n4", output = "n0"},
]

[nets]
n0 = {layer = "met1", length = 30.0}
n1 = {layer = "met2", length = 40.0}
n2 = {layer = "met2", length = 40.0}
n3 = {layer = "met2", length = 40.0}
n4 = {layer = "met1", length = 30.0}
