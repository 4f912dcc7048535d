# The included limits of the results table's test configuration.
[[spec]]
name = "rail"
figure = "pc.rail_mv"
max = 50
unit = "mV"
about = "Erase rail while VDD is in range, |whole run|"
