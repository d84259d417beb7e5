#-------------------------------------------------------------------------------
# margins_config.toml  Project rows over the small limits
#-------------------------------------------------------------------------------
include = "signoff/margins_locked.toml"

[[spec]]
name = "push"
figure = "supply.s_per_v"
max = 0.37
unit = "/V"
at = { wire = [1, 2] }

[[spec]]
name = "power"
figure = "dco.power_mw"
max = 5
unit = "mW"
corners = ["tt"]
reason = "tt only"
at = { wire = [1, 2] }
