# ----------------------------------------------------------------------------
# datasheet_config.toml -- configuration of the datasheet test
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name   = "drive_load_power"
figure = "drive.p_load_mw"
min    = 49.5
max    = 50.5
unit   = "mW"
about  = "load power of the last drive run"
