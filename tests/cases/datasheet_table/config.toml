# config.toml  --  configuration of the datasheet table's tests

include = "limits.toml"

[[spec]]
name    = "gain_samples"
figure  = "tuning.kvco_mhz_per_mv"
min     = 16
unit    = "MHz/mV"
about   = "tuning gain over mismatch"
samples = 3

[[spec]]
name      = "fmin_spread"
figure    = "tuning.fmin_mhz"
min       = 100
unit      = "MHz"
about     = "lowest frequency at three sigma"
samples   = 3
statistic = "3sigma"

[[spec]]
name    = "noise_goal"
figure  = "phase_noise.pn_dbc_hz"
max     = -65
unit    = "dBc/Hz"
about   = "phase noise"
stretch = true
