description = "lpflow_clkinvkapwr_1 stages driving lpflow_clkinvkapwr_8 stages, one net on li1"
opened = "n0"

stages = [
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n0", output = "n1"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", input = "n1", output = "n2"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n2", output = "n3"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", input = "n3", output = "n4"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n4", output = "n0"},
]

[nets]
n0 = {layer = "met1", length = 20.0}
n1 = {layer = "met1", length = 15.0}
n2 = {layer = "met1", length = 25.0}
n3 = {layer = "li1", length = 6.0}
n4 = {layer = "met1", length = 25.0}
