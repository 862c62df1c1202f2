# A second limits file for the table-writer tests: a project row.
[[spec]]
name = "tail_headroom"
figure = "mix.tail_min_v"
min = 0.1
unit = "V"
about = "tail headroom, high range"
