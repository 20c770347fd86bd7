# input edges that characterisation never used, for playing back the ring cells of [csm] in upwave.playback
# ramp_ps is the whole ramp into the driver's input; a resistor case is a 1 ps step through ohms
# pin is the input that a case drives, the cell's first where it is not given; the other input is held at the one
# level under which pin switches the output in the kit's Verilog
# slew_grid and load_grid place the pin slew and the load on the index of the tt table of the arc's output edge
# (build/char/tt_025C_1v80/CELL.json); tests/cases/csm/check_unseen.py checks them and each target_ps to 1%
# 111 cases; each arc plays back as one deck a corner, which takes on one core 1.2 to 2.8 s of ngspice for the
# 20 cases of clkinvkapwr_1, 2 to 11 s for the 35 of _8, and 0.9 to 2.2 s for the 8 of every other arc

# clkinvkapwr_1, each kit driver
[[case]]
name = "clkinvkapwr_1-inv_1-rise-5fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 20
edge = "rise"
load_ff = 5
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-inv_1-fall-15fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 400
edge = "fall"
load_ff = 15
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-inv_4-rise-40fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 300
edge = "rise"
load_ff = 40
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-inv_4-fall-2fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 20
edge = "fall"
load_ff = 2
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-buf_2-rise-120fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 50
edge = "rise"
load_ff = 120
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-buf_2-fall-9fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 1600
edge = "fall"
load_ff = 9
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-clkinv_2-rise-25fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 1200
edge = "rise"
load_ff = 25
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-clkinv_2-fall-65fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 100
edge = "fall"
load_ff = 65
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-nand2_1-rise-1fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 50
edge = "rise"
load_ff = 1
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-nand2_1-fall-35fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 1600
edge = "fall"
load_ff = 35
slew_grid = "between"
load_grid = "between"

# clkinvkapwr_1, resistor-limited edges
[[case]]
name = "clkinvkapwr_1-resistor-rise-3fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "resistor"
ohms = 10000
edge = "rise"
load_ff = 3
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-resistor-fall-12fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "resistor"
ohms = 60000
edge = "fall"
load_ff = 12
slew_grid = "between"
load_grid = "between"

# clkinvkapwr_1, slow pin edges from an extra pin capacitor
[[case]]
name = "clkinvkapwr_1-clkinv_2-rise-4.5fF-pin50fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 200
edge = "rise"
load_ff = 4.5
pin_ff = 50
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_1-inv_1-fall-50fF-pin100fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 50
edge = "fall"
load_ff = 50
pin_ff = 100
slew_grid = "between"
load_grid = "between"

# clkinvkapwr_1, beyond the grid
[[case]]
name = "clkinvkapwr_1-resistor-rise-0.3fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "resistor"
ohms = 100
edge = "rise"
load_ff = 0.3
slew_grid = "below"
load_grid = "below"

[[case]]
name = "clkinvkapwr_1-resistor-fall-0.25fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "resistor"
ohms = 300
edge = "fall"
load_ff = 0.25
slew_grid = "below"
load_grid = "below"

[[case]]
name = "clkinvkapwr_1-inv_4-fall-240fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 5
edge = "fall"
load_ff = 240
slew_grid = "between"
load_grid = "above"

[[case]]
name = "clkinvkapwr_1-inv_1-rise-240fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 100
edge = "rise"
load_ff = 240
slew_grid = "between"
load_grid = "above"

# clkinvkapwr_8, each kit driver
[[case]]
name = "clkinvkapwr_8-inv_1-rise-5fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 20
edge = "rise"
load_ff = 5
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-inv_1-fall-90fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 800
edge = "fall"
load_ff = 90
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-inv_4-rise-150fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 600
edge = "rise"
load_ff = 150
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-inv_4-fall-25fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 20
edge = "fall"
load_ff = 25
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-buf_2-rise-350fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 50
edge = "rise"
load_ff = 350
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-buf_2-fall-12fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 800
edge = "fall"
load_ff = 12
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-clkinv_2-rise-700fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 400
edge = "rise"
load_ff = 700
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-clkinv_2-fall-40fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 50
edge = "fall"
load_ff = 40
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-nand2_1-rise-3fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 50
edge = "rise"
load_ff = 3
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-nand2_1-fall-60fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 400
edge = "fall"
load_ff = 60
slew_grid = "between"
load_grid = "between"

# clkinvkapwr_8, resistor-limited edges
[[case]]
name = "clkinvkapwr_8-resistor-rise-230fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "resistor"
ohms = 1000
edge = "rise"
load_ff = 230
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkinvkapwr_8-resistor-fall-10fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "resistor"
ohms = 12000
edge = "fall"
load_ff = 10
slew_grid = "between"
load_grid = "between"

# clkinvkapwr_8, beyond the grid
[[case]]
name = "clkinvkapwr_8-resistor-rise-0.3fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "resistor"
ohms = 100
edge = "rise"
load_ff = 0.3
slew_grid = "below"
load_grid = "below"

[[case]]
name = "clkinvkapwr_8-resistor-fall-1800fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "resistor"
ohms = 100
edge = "fall"
load_ff = 1800
slew_grid = "below"
load_grid = "above"

# the design review's row 38, lpflow_clkinvkapwr_8 A to Y at tt; generated: the ramps were found by
# tests/cases/csm/find_row38.py on the netlists that `upwave extract` wrote at commit 7319db2, with ngspice-45
# as stated, input rising behind clkinv_2, a and b cannot reach their pin slew: no ramp gives less than 79.74 ps
# at 44.22 fF or 86.02 ps at 16.65 fF, so they keep the ramp nearest the target and give no target_ps
[[case]]
name = "clkinvkapwr_8-row38a"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 106.7
edge = "rise"
load_ff = 44.22

[[case]]
name = "clkinvkapwr_8-row38b"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 106.7
edge = "rise"
load_ff = 16.65

[[case]]
name = "clkinvkapwr_8-row38c"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 734.4
edge = "fall"
load_ff = 1.16
target_ps = 264

# a and b with the pin falling, which reaches the review's pin slews
[[case]]
name = "clkinvkapwr_8-row38a-fall"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 111.3
edge = "fall"
load_ff = 44.22
target_ps = 73.3

[[case]]
name = "clkinvkapwr_8-row38b-fall"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 109.0
edge = "fall"
load_ff = 16.65
target_ps = 76.4

# the design review's draw of row 57 (seed 20261221), lpflow_clkinvkapwr_8 and _1 A to Y, each point at its own
# corner and with both pin edges; generated: the ramps were found by tests/cases/csm/find_row57.py on the netlists
# that `upwave extract` wrote at commit ffbb3c5, with ngspice-45
# the review names one edge a point; read as the pin's edge, seven of the nine pin slews lie below what any ramp
# gives (the pin edge gets no faster once the ramp is below 150 to 560 ps), and the two that are reached do not give
# the review's Liberty errors; with the pin edge opposite, the Liberty's errors in upwave check csm agree with the
# review's within 1 point, so both edges are played back
# cell, corner, driver, pin edge, load, the review's pin slew, the one that the ramp reaches at that corner:
#   clkinvkapwr_8 tt  clkinv_2 rise    6.36 fF    81.9 ps    96.51 ps
#   clkinvkapwr_8 tt  clkinv_2 fall    6.36 fF    81.9 ps    81.82 ps
#   clkinvkapwr_8 tt  nand2_1  rise    0.97 fF   187.7 ps   273.20 ps
#   clkinvkapwr_8 tt  nand2_1  fall    0.97 fF   187.7 ps   193.10 ps
#   clkinvkapwr_8 tt  nand2_1  rise    4.75 fF   189.2 ps   274.44 ps
#   clkinvkapwr_8 tt  nand2_1  fall    4.75 fF   189.2 ps   194.48 ps
#   clkinvkapwr_8 tt  nand2_1  fall   11.59 fF   267.8 ps   268.15 ps
#   clkinvkapwr_8 tt  nand2_1  rise   11.59 fF   267.8 ps   276.83 ps
#   clkinvkapwr_8 ss  clkinv_2 rise    5.45 fF   134.9 ps   134.96 ps
#   clkinvkapwr_8 ss  clkinv_2 fall    5.45 fF   134.9 ps   136.93 ps
#   clkinvkapwr_8 ss  nand2_1  rise    0.93 fF   306.2 ps   371.98 ps
#   clkinvkapwr_8 ss  nand2_1  fall    0.93 fF   306.2 ps   316.39 ps
#   clkinvkapwr_8 ss  nand2_1  rise    4.14 fF   308.4 ps   374.38 ps
#   clkinvkapwr_8 ss  nand2_1  fall    4.14 fF   308.4 ps   318.62 ps
#   clkinvkapwr_8 ss  nand2_1  rise  256.36 fF   227.7 ps   296.57 ps
#   clkinvkapwr_8 ss  nand2_1  fall  256.36 fF   227.7 ps   238.29 ps
#   clkinvkapwr_1 ss  nand2_1  rise     8.2 fF    46.4 ps    66.52 ps
#   clkinvkapwr_1 ss  nand2_1  fall     8.2 fF    46.4 ps    55.14 ps
# a case that does not reach its pin slew keeps the ramp nearest the target and gives no target_ps, and an ss case
# gives its target here only, since check_unseen.py holds target_ps at tt
[[case]]
name = "clkinvkapwr_8-row57-tt-clkinv_2-rise-6.36fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 106.7
edge = "rise"
load_ff = 6.36

[[case]]
name = "clkinvkapwr_8-row57-tt-clkinv_2-fall-6.36fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 111.3
edge = "fall"
load_ff = 6.36
target_ps = 81.9

[[case]]
name = "clkinvkapwr_8-row57-tt-nand2_1-rise-0.97fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 290.4
edge = "rise"
load_ff = 0.97

[[case]]
name = "clkinvkapwr_8-row57-tt-nand2_1-fall-0.97fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 14.4
edge = "fall"
load_ff = 0.97

[[case]]
name = "clkinvkapwr_8-row57-tt-nand2_1-rise-4.75fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 290.4
edge = "rise"
load_ff = 4.75

[[case]]
name = "clkinvkapwr_8-row57-tt-nand2_1-fall-4.75fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 1.0
edge = "fall"
load_ff = 4.75

[[case]]
name = "clkinvkapwr_8-row57-tt-nand2_1-fall-11.59fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 757.7
edge = "fall"
load_ff = 11.59
target_ps = 267.8

[[case]]
name = "clkinvkapwr_8-row57-tt-nand2_1-rise-11.59fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 290.4
edge = "rise"
load_ff = 11.59

[[case]]
name = "clkinvkapwr_8-row57-ss-clkinv_2-rise-5.45fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 459.4
edge = "rise"
load_ff = 5.45

[[case]]
name = "clkinvkapwr_8-row57-ss-clkinv_2-fall-5.45fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 149.0
edge = "fall"
load_ff = 5.45

[[case]]
name = "clkinvkapwr_8-row57-ss-nand2_1-rise-0.93fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 405.4
edge = "rise"
load_ff = 0.93

[[case]]
name = "clkinvkapwr_8-row57-ss-nand2_1-fall-0.93fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 1.4
edge = "fall"
load_ff = 0.93

[[case]]
name = "clkinvkapwr_8-row57-ss-nand2_1-rise-4.14fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 405.4
edge = "rise"
load_ff = 4.14

[[case]]
name = "clkinvkapwr_8-row57-ss-nand2_1-fall-4.14fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 39.2
edge = "fall"
load_ff = 4.14

[[case]]
name = "clkinvkapwr_8-row57-ss-nand2_1-rise-256.36fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 7.4
edge = "rise"
load_ff = 256.36

[[case]]
name = "clkinvkapwr_8-row57-ss-nand2_1-fall-256.36fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 1.0
edge = "fall"
load_ff = 256.36

[[case]]
name = "clkinvkapwr_1-row57-ss-nand2_1-rise-8.2fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 1.0
edge = "rise"
load_ff = 8.2

[[case]]
name = "clkinvkapwr_1-row57-ss-nand2_1-fall-8.2fF"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 28.1
edge = "fall"
load_ff = 8.2

# clkbufkapwr_4, each kit driver, resistor edges and past the grid
[[case]]
name = "clkbufkapwr_4-inv_1-rise-25fF"
cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 400
edge = "rise"
load_ff = 25
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkbufkapwr_4-inv_4-fall-0.4fF"
cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 20
edge = "fall"
load_ff = 0.4
slew_grid = "between"
load_grid = "below"

[[case]]
name = "clkbufkapwr_4-buf_2-rise-100fF"
cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 50
edge = "rise"
load_ff = 100
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkbufkapwr_4-clkinv_2-fall-10fF"
cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 400
edge = "fall"
load_ff = 10
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkbufkapwr_4-nand2_1-fall-45fF"
cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 1600
edge = "fall"
load_ff = 45
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkbufkapwr_4-resistor-rise-0.35fF"
cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
driver = "resistor"
ohms = 100
edge = "rise"
load_ff = 0.35
slew_grid = "below"
load_grid = "below"

[[case]]
name = "clkbufkapwr_4-resistor-fall-1fF"
cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
driver = "resistor"
ohms = 100000
edge = "fall"
load_ff = 1
slew_grid = "between"
load_grid = "between"

[[case]]
name = "clkbufkapwr_4-resistor-rise-150fF"
cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"
driver = "resistor"
ohms = 600000
edge = "rise"
load_ff = 150
slew_grid = "above"
load_grid = "between"

# isobufsrc_2, A, each kit driver, resistor edges and past the grid
[[case]]
name = "isobufsrc_2-A-inv_1-rise-5fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "A"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 800
edge = "rise"
load_ff = 5
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-A-inv_4-fall-30fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "A"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 50
edge = "fall"
load_ff = 30
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-A-buf_2-fall-80fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "A"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 400
edge = "fall"
load_ff = 80
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-A-clkinv_2-rise-12fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "A"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 100
edge = "rise"
load_ff = 12
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-A-nand2_1-rise-150fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "A"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 400
edge = "rise"
load_ff = 150
slew_grid = "between"
load_grid = "above"

[[case]]
name = "isobufsrc_2-A-resistor-fall-0.35fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "A"
driver = "resistor"
ohms = 300
edge = "fall"
load_ff = 0.35
slew_grid = "below"
load_grid = "below"

[[case]]
name = "isobufsrc_2-A-resistor-rise-2fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "A"
driver = "resistor"
ohms = 30000
edge = "rise"
load_ff = 2
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-A-resistor-fall-12fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "A"
driver = "resistor"
ohms = 300000
edge = "fall"
load_ff = 12
slew_grid = "between"
load_grid = "between"

# isobufsrc_2, SLEEP, each kit driver, resistor edges and past the grid
[[case]]
name = "isobufsrc_2-SLEEP-inv_1-rise-5fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 800
edge = "rise"
load_ff = 5
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-SLEEP-inv_4-fall-80fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 100
edge = "fall"
load_ff = 80
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-SLEEP-buf_2-rise-30fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 800
edge = "rise"
load_ff = 30
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-SLEEP-clkinv_2-fall-12fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 1600
edge = "fall"
load_ff = 12
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-SLEEP-nand2_1-fall-2fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 200
edge = "fall"
load_ff = 2
slew_grid = "between"
load_grid = "between"

[[case]]
name = "isobufsrc_2-SLEEP-resistor-rise-0.35fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "SLEEP"
driver = "resistor"
ohms = 100
edge = "rise"
load_ff = 0.35
slew_grid = "below"
load_grid = "below"

[[case]]
name = "isobufsrc_2-SLEEP-resistor-fall-150fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "SLEEP"
driver = "resistor"
ohms = 10000
edge = "fall"
load_ff = 150
slew_grid = "between"
load_grid = "above"

[[case]]
name = "isobufsrc_2-SLEEP-clkinv_2-rise-10fF"
cell = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 50
edge = "rise"
load_ff = 10
slew_grid = "between"
load_grid = "between"

# inputiso1p_1, A, each kit driver, resistor edges and past the grid
[[case]]
name = "inputiso1p_1-A-inv_1-fall-12fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 400
edge = "fall"
load_ff = 12
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-A-inv_4-rise-2fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 1600
edge = "rise"
load_ff = 2
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-A-buf_2-rise-30fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 1600
edge = "rise"
load_ff = 30
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-A-clkinv_2-fall-80fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 100
edge = "fall"
load_ff = 80
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-A-nand2_1-rise-5fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 200
edge = "rise"
load_ff = 5
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-A-resistor-fall-0.35fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
driver = "resistor"
ohms = 100
edge = "fall"
load_ff = 0.35
slew_grid = "below"
load_grid = "below"

[[case]]
name = "inputiso1p_1-A-resistor-rise-150fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
driver = "resistor"
ohms = 100000
edge = "rise"
load_ff = 150
slew_grid = "between"
load_grid = "above"

[[case]]
name = "inputiso1p_1-A-inv_4-fall-1fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "A"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 50
edge = "fall"
load_ff = 1
slew_grid = "between"
load_grid = "between"

# inputiso1p_1, SLEEP, each kit driver, resistor edges and past the grid
[[case]]
name = "inputiso1p_1-SLEEP-inv_1-rise-80fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 200
edge = "rise"
load_ff = 80
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-SLEEP-inv_4-fall-12fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 200
edge = "fall"
load_ff = 12
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-SLEEP-buf_2-fall-2fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 1600
edge = "fall"
load_ff = 2
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-SLEEP-clkinv_2-rise-30fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 1600
edge = "rise"
load_ff = 30
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-SLEEP-nand2_1-fall-150fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 1600
edge = "fall"
load_ff = 150
slew_grid = "between"
load_grid = "above"

[[case]]
name = "inputiso1p_1-SLEEP-resistor-rise-0.35fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "SLEEP"
driver = "resistor"
ohms = 300
edge = "rise"
load_ff = 0.35
slew_grid = "below"
load_grid = "below"

[[case]]
name = "inputiso1p_1-SLEEP-resistor-fall-5fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "SLEEP"
driver = "resistor"
ohms = 30000
edge = "fall"
load_ff = 5
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso1p_1-SLEEP-inv_1-fall-1fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
pin = "SLEEP"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 100
edge = "fall"
load_ff = 1
slew_grid = "between"
load_grid = "between"

# inputiso0n_1, A, each kit driver, resistor edges and past the grid
[[case]]
name = "inputiso0n_1-A-inv_1-rise-12fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 1600
edge = "rise"
load_ff = 12
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-A-inv_4-fall-80fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 800
edge = "fall"
load_ff = 80
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-A-buf_2-rise-5fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 20
edge = "rise"
load_ff = 5
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-A-clkinv_2-fall-2fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 1600
edge = "fall"
load_ff = 2
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-A-nand2_1-fall-150fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 50
edge = "fall"
load_ff = 150
slew_grid = "between"
load_grid = "above"

[[case]]
name = "inputiso0n_1-A-resistor-rise-0.35fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
driver = "resistor"
ohms = 100
edge = "rise"
load_ff = 0.35
slew_grid = "below"
load_grid = "below"

[[case]]
name = "inputiso0n_1-A-resistor-fall-30fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
driver = "resistor"
ohms = 300000
edge = "fall"
load_ff = 30
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-A-clkinv_2-rise-1fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "A"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 400
edge = "rise"
load_ff = 1
slew_grid = "between"
load_grid = "between"

# inputiso0n_1, SLEEP_B, each kit driver, resistor edges and past the grid
[[case]]
name = "inputiso0n_1-SLEEP_B-inv_1-fall-30fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "SLEEP_B"
driver = "sky130_fd_sc_hd__inv_1"
ramp_ps = 800
edge = "fall"
load_ff = 30
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-SLEEP_B-inv_4-rise-5fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "SLEEP_B"
driver = "sky130_fd_sc_hd__inv_4"
ramp_ps = 400
edge = "rise"
load_ff = 5
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-SLEEP_B-buf_2-fall-12fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "SLEEP_B"
driver = "sky130_fd_sc_hd__buf_2"
ramp_ps = 1600
edge = "fall"
load_ff = 12
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-SLEEP_B-clkinv_2-rise-80fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "SLEEP_B"
driver = "sky130_fd_sc_hd__clkinv_2"
ramp_ps = 1600
edge = "rise"
load_ff = 80
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-SLEEP_B-nand2_1-rise-2fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "SLEEP_B"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 800
edge = "rise"
load_ff = 2
slew_grid = "between"
load_grid = "between"

[[case]]
name = "inputiso0n_1-SLEEP_B-resistor-fall-0.35fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "SLEEP_B"
driver = "resistor"
ohms = 100
edge = "fall"
load_ff = 0.35
slew_grid = "below"
load_grid = "below"

[[case]]
name = "inputiso0n_1-SLEEP_B-resistor-rise-150fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "SLEEP_B"
driver = "resistor"
ohms = 30000
edge = "rise"
load_ff = 150
slew_grid = "between"
load_grid = "above"

[[case]]
name = "inputiso0n_1-SLEEP_B-nand2_1-fall-1fF"
cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
pin = "SLEEP_B"
driver = "sky130_fd_sc_hd__nand2_1"
ramp_ps = 20
edge = "fall"
load_ff = 1
slew_grid = "between"
load_grid = "between"
