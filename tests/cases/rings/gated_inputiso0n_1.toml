description = "lpflow_inputiso0n_1 gating three lpflow_clkinvkapwr_1 stages, SLEEP_B held at 1 so the ring runs"
opened = "n0"

stages = [
    {cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1", input = "n0", output = "n1", controls = {SLEEP_B = 1}},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n1", output = "n2"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n2", output = "n3"},
    {cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input = "n3", output = "n0"},
]

[nets]
n0 = {layer = "met1", length = 25.0}
n1 = {layer = "met1", length = 15.0}
n2 = {layer = "met1", length = 15.0}
n3 = {layer = "met1", length = 15.0}
