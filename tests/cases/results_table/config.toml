# A small configuration for the results table's test (tests/test_results_table.py): two rows of its own
# and one from the limits file it includes.
include = "tests/cases/results_table/limits.toml"
name = "small"
[[spec]]
name = "level"
figure = "drv.erase_v"
min = 1.15
unit = "V"
about = "Erase level while erasing"

[[spec]]
name = "trip"
figure = "drv.vtrip_v"
min = 0.95
max = 1.05
unit = "V"
about = "Trip window"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0

[[spec]]
name = "ceiling"
figure = "drv.erase_hi_v"
max = 1.32
unit = "V"
about = "Erase ceiling"
