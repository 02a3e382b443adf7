# Keeper rows of the project's limits, over 5 samples

[[spec]]
name = "gated_written"
figure = "keeper_gated.written"
cell = "atoll_c2_1"
min = 1
unit = "flag"

[[spec]]
name = "gated_written_yield"
figure = "keeper_gated.written"
cell = "atoll_c2_1"
min = 1
samples = 5
statistic = "mean"
unit = "fraction"

[[spec]]
name = "gated_held_yield"
figure = "keeper_gated.held"
cell = "atoll_c2_1"
min = 1
samples = 5
statistic = "mean"
unit = "fraction"

[[spec]]
name = "gated_write_margin"
figure = "keeper_gated.write_ns"
cell = "atoll_c2_1"
min = 0.05
max = 2.5
samples = 5
statistic = "3sigma"
unit = "ns"

[[spec]]
name = "gated_hold_margin"
figure = "keeper_gated.hold_trip"
cell = "atoll_c2_1"
min = 0.30
samples = 5
statistic = "3sigma"
unit = "fraction of VDD"

[[spec]]
name = "weak_written_yield"
figure = "keeper_weak.written"
cell = "atoll_c2w_1"
min = 0.99
samples = 5
statistic = "mean"
unit = "fraction"

[[spec]]
name = "weak_held_yield"
figure = "keeper_weak.held"
cell = "atoll_c2w_1"
min = 1
samples = 5
statistic = "mean"
unit = "fraction"

[[spec]]
name = "weak_write_margin"
figure = "keeper_weak.write_ns"
cell = "atoll_c2w_1"
min = 0.05
max = 2.5
samples = 5
statistic = "3sigma"
unit = "ns"

[[spec]]
name = "weak_hold_margin"
figure = "keeper_weak.hold_trip"
cell = "atoll_c2w_1"
min = 0.30
samples = 5
statistic = "3sigma"
unit = "fraction of VDD"
