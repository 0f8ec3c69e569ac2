# ---------------------------------------------------------------------------
# characteristics_config.toml   rows for the datasheet table tests
# ---------------------------------------------------------------------------
[[spec]]
name   = "range_high"
figure = "bands.fmax_ghz"
min    = 1.2
unit   = "GHz"

[[spec]]
name   = "static_phase_error"
figure = "pfdcp.spe_ps"
max    = 80
unit   = "ps"

[[spec]]
name   = "output_duty"
figure = "divider.duty"
min    = 0.47
max    = 0.53

[[spec]]
name    = "reference_spur"
figure  = "loop.spur_dbc"
max     = -35
unit    = "dBc"
stretch = true
