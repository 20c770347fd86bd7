# chains of the ring cells for upwave.playback.run_chain, each first pin driven as an unseen case is
# ramp_ps is the whole ramp into the driver's input; a resistor chain starts with a 1 ps step through ohms
# edge is the first pin's, load_ff the capacitor on the last output
# tests/cases/csm/play_chain.py plays them on the extracted netlists

[[chain]]
name = "inv1-buf4-inv8-inv_1-rise-20fF"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 100
edge = "rise"
load_ff = 20

[[chain]]
name = "inv1-buf4-inv8-clkinv_2-fall-50fF"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 400
edge = "fall"
load_ff = 50

[[chain]]
name = "inv1-buf4-inv8-resistor-fall-5fF"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
driver = "resistor"
ohms = 5000
edge = "fall"
load_ff = 5
