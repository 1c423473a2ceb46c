# ----------------------------------------------------------------------------
# stage.toml   project rows for the datasheet tests
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet/stage.limits.toml"

[[bench]]
name    = "model"
command = "python3 model/bench.py"

[[spec]]
name   = "switch_resistance"
figure = "switch.ron_kohm"
max    = 10
unit   = "kOhm"
about  = "highest on-resistance of any sampling gate from 0.4 V to 1.4 V"

[[spec]]
name   = "model_offset"
figure = "model.vos_mv"
max    = 0.5
unit   = "mV"
about  = "systematic input offset of the fitted model"
