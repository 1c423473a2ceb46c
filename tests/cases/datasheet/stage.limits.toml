# ----------------------------------------------------------------------------
# stage.limits.toml   specification rows for the datasheet tests
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.7
temp    = 85

[[spec]]
name   = "error"
figure = "function.error_mv"
max    = 4
unit   = "mV"
about  = "worst abs(Vod - 2 Vid) at the end of amplify, every level"

[[spec]]
name   = "margin"
figure = "loop.pm_deg"
min    = 60
unit   = "deg"
about  = "differential loop phase margin, by injection in .ac"

[[spec]]
name   = "gap"
figure = "clocks.gap_ns"
min    = 5
max    = 30
unit   = "ns"
about  = "non-overlap of phi1 and phi2"

[[spec]]
name      = "offset_sigma"
figure    = "offset.vos_mv"
max       = 2
unit      = "mV"
samples   = 40
statistic = "sigma"
about     = "input-referred offset, untrimmed, sigma of 40 seeded mismatch samples"

[[spec]]
name   = "leakage"
figure = "leak.droop_mv"
max    = 1
unit   = "mV"
about  = "output droop over one hold phase"

[[spec]]
name    = "sfdr"
figure  = "model.sfdr_db"
min     = 66
unit    = "dB"
stretch = true
about   = "SFDR of the model for a full-scale sine at 250 kS/s"
