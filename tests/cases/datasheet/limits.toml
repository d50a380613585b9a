# Two corners and five rows for the datasheet generator's tests
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "bcs"
hbt = "wcs"

[[spec]]
name = "tuning_low"
figure = "tune.span_lo_ghz"
max = 2.36
unit = "GHz"

[[spec]]
name = "buffer_swing"
figure = "tune.vpp_min_mv"
min = 400
unit = "mV"

[[spec]]
name = "quad_error_mismatch"
figure = "quad.err_deg"
max = 3
unit = "deg"
samples = 3
corners = ["tt"]

[[spec]]
name = "quad_error_mismatch_stretch"
figure = "quad.err_deg"
max = 1
unit = "deg"
samples = 3
corners = ["tt"]
stretch = true

[[spec]]
name = "phase_noise"
figure = "model.pn_1mhz_dbc"
max = -108
unit = "dBc/Hz"
