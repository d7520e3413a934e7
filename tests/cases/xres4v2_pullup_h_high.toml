# xres4v2 with its pull-up enabled and PULLUP_H held at VDDIO, against the same
# state with PULLUP_H held low; every other pin at the pad file's base level.
# Figures from the static sweep of whole-pad run 3 of xres4v2 at
# tt_tt_025C_1v80_3v30, each state's operating point after its transient,
# ngspice 45.
cell = "sky130_fd_io__top_xres4v2"
corner = "tt_tt_025C_1v80_3v30"

[[state]]
name = "pullup_on_pullup_h_high"
levels = { DISABLE_PULLUP_H = 0, PULLUP_H = 1 }
simulated_w = 2.6185930557e-09

[[state]]
name = "pullup_on"
levels = { DISABLE_PULLUP_H = 0, PULLUP_H = 0 }
simulated_w = 2.2914672333e-03
