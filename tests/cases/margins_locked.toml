#-------------------------------------------------------------------------------
# margins_locked.toml  Small limits for the margin report's tests
#-------------------------------------------------------------------------------
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "fmin"
figure = "dco.fmin_ghz"
max = 4.0
unit = "GHz"
at = { wire = [1, 2] }

[[spec]]
name = "fmax"
figure = "dco.fmax_ghz"
min = 6.0
unit = "GHz"
at = { wire = [1, 2] }

[[spec]]
name = "duty"
figure = "bufs.ref_duty_pct"
min = 45
max = 55
unit = "%"
at = { wire = [1, 2] }

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "no kit device"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 3.0
unit = "ps"
stretch = true
at = { wire = [1, 2] }
