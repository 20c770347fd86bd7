description = "five lpflow_clkinvkapwr_8 stages on long met2 nets"
opened = "n0"

stages = [
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", input = "n0", output = "n1"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", input = "n1", output = "n2"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", input = "n2", output = "n3"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", input = "n3", output = "n4"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", input = "n4", output = "n0"},
]

[nets]
n0 = {layer = "met2", length = 120.0}
n1 = {layer = "met2", length = 60.0}
n2 = {layer = "met2", length = 60.0}
n3 = {layer = "met2", length = 60.0}
n4 = {layer = "met2", length = 60.0}
