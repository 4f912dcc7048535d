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
