# Limits of the crossings tests
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration, # not a comment"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "bandwidth"
figure = "ac31.bw_mhz"
min = 60
unit = "MHz"
about = "-3 dB bandwidth, code 31"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -45
unit = "dBc"

[[spec]]
name = "noise"
figure = "noise31.vn_nv"
max = 9
unit = "nV/rtHz"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "stated at 1.8 V"

[[spec]]
name = "stability"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 10
unit = "us"
at = {temp = [-40, 125]}
