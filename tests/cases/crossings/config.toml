[[spec]]
name = "bootstrap_oxide"
figure = "bootstrap.oxide_max_v"
max = 1.95

[[spec]]
name = "bootstrap_resistance"
figure = "bootstrap.ron_ohm"
max = 300

[[spec]]
name = "settling"
figure = "settling.settle_ns"
max = 22
