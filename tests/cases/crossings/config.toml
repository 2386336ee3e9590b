# ==============================================================================
# config.toml    three cases for the crossings table tests
# ==============================================================================

include = "tests/cases/crossings/limits.toml"
name    = "crossings_cases"

[[corner]]
name    = "cold_high"
process = "ss"
vdd     = 2.625
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "hot_low"
process = "ff"
vdd     = 2.375
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"

[[corner]]
name    = "tt_hbt_wcs"
process = "tt"
vdd     = 2.5
temp    = 27
hbt     = "wcs"
