# xres4v2 with its pull-up enabled and PULLUP_H held at VDDIO, against the same
# state with PULLUP_H held low; every other pin at the pad file's base level.
# Figures from the static sweep of the xres4v2 CI sample at tt_tt_025C_1v80_3v30
# (static run 2, the first with PULLUP_H swept), ngspice 45.
cell = "sky130_fd_io__top_xres4v2"
corner = "tt_tt_025C_1v80_3v30"

[[state]]
name = "pullup_on_pullup_h_high"
levels = { DISABLE_PULLUP_H = 0, PULLUP_H = 1 }
simulated_w = 2.6504561101e-09

[[state]]
name = "pullup_on"
levels = { DISABLE_PULLUP_H = 0, PULLUP_H = 0 }
simulated_w = 2.2914671344e-03
