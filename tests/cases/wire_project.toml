# ============================================================================
# wire_project.toml  Project rows of the wire-table tests
# ============================================================================

[[spec]]
name   = "trim_phase_margin"
figure = "trim.phase_margin_deg"
min    = 50
unit   = "deg"
about  = "Phase margin after pump trim at N = 16 (model from this bench's pump and ring runs)"

[[spec]]
name   = "trim_bandwidth_low"
figure = "trim.bandwidth_min_mhz"
min    = 6
unit   = "MHz"
about  = "Closed-loop bandwidth after pump trim at N = 16 (model from this bench's pump and ring runs)"
