# Small specification for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "fmin"
figure = "osc.fmin_ghz"
max = 3.12
unit = "GHz"
about = "Lowest frequency"

[[spec]]
name = "quad_mismatch"
figure = "quad.quad_error_deg"
max = 3
unit = "deg"
about = "Quadrature error under mismatch"
samples = 2

[[spec]]
name = "div_fmax"
figure = "div.fmax_ghz"
min = 4
unit = "GHz"
about = "Divider top frequency"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 20
unit = "dB"
about = "Small-signal gain"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 20
unit = "us"
about = "Lock time"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_rms_ps"
max = 1
unit = "ps"
about = "Integrated jitter, stretch goal"
corners = ["tt"]
stretch = true
