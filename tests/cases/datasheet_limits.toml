# ----------------------------------------------------------------------------
# datasheet_limits.toml -- rows and corners of the datasheet test
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 85

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.0
temp    = -20

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 3.6
temp    = -20

[[spec]]
name    = "input_noise"
figure  = "noise.input_uvrms"
max     = 12
unit    = "uVrms"
corners = ["ss_hot"]
about   = "input-referred noise, 20 Hz to 20 kHz"

[[spec]]
name    = "sndr"
figure  = "model.sndr_db"
min     = 85
unit    = "dB"
corners = ["ss_hot"]
about   = "SNDR at -6 dBFS and 1 kHz, loop model"

[[spec]]
name   = "efficiency"
figure = "drive.efficiency_pct"
min    = 70
unit   = "%"
about  = "load power over total supply power at 50 mW"

[[spec]]
name   = "dead_time_min"
figure = "deadtime.min_ns"
min    = 2
unit   = "ns"
about  = "shortest gate dead time"

[[spec]]
name   = "dead_time_max"
figure = "deadtime.max_ns"
max    = 12
unit   = "ns"
about  = "longest gate dead time"

[[spec]]
name   = "dc_agreement"
figure = "agree.error_pct"
max    = 2
unit   = "% of FS"
about  = "filtered DC output, model against transistors"

[[spec]]
name   = "closed_loop_gain"
figure = "drive.gain_vv"
min    = 2.85
max    = 3.15
unit   = "V/V"
about  = "filtered DC load voltage over DC input"

[[spec]]
name      = "output_offset"
figure    = "offset.out_offset_mv"
min       = -20
max       = 20
unit      = "mV"
samples   = 30
statistic = "3sigma"
about     = "untrimmed output offset, fixed seeds"

[[spec]]
name    = "sndr_stretch"
figure  = "model.sndr_db"
min     = 90
unit    = "dB"
stretch = true
corners = ["ss_hot"]
about   = "SNDR at -6 dBFS and 1 kHz on the model"

[[spec]]
name    = "ripple_rejection"
figure  = "model.psrr_217_db"
min     = 70
unit    = "dB"
stretch = true
about   = "rejection of 217 Hz bridge supply ripple on the model"
