# ============================================================================
# wire_limits.toml  Limits of the wire-table tests
# ============================================================================

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25
params  = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125
params  = { rscale = 1.2, cscale = 1.2, cwire = 0.15e-15 }

[[spec]]
name   = "range_low"
figure = "blocks.f_low_ghz"
max    = 3.0
unit   = "GHz"
about  = "Lowest output frequency (transistors)"

[[spec]]
name   = "range_high"
figure = "blocks.f_high_ghz"
min    = 4.5
unit   = "GHz"
about  = "Highest output frequency (transistors)"

[[spec]]
name   = "jitter"
figure = "blocks.jitter_ps"
max    = 5
unit   = "ps"
about  = "Integrated random jitter (model)"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 12
unit    = "mW"
corners = ["tt"]
reason  = "typical corner alone"
about   = "Supply power (transistors)"

[[spec]]
name   = "model_agreement"
figure = "loop.model_error_pct"
max    = 20
unit   = "%"
about  = "RMS difference of model and transistor phase-step responses"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
reason  = "no corner bears on the model"
about   = "Failed checks of the logic bench"
