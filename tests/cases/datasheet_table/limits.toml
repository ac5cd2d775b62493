# limits.toml  --  two corners and three rows for the datasheet table's tests

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[spec]]
name   = "gain"
figure = "tuning.kvco_mhz_per_mv"
min    = 16
unit   = "MHz/mV"
about  = "tuning gain"

[[spec]]
name    = "power"
figure  = "power.total_mw"
max     = 2.0
unit    = "mW"
about   = "total power"
corners = ["tt"]
