# M5.e is 0.24 um; islands one grid step closer
[kit]
metal5_wide_space = {value = 0.24, rule = "M5.e"}

[design]
island_space = {value = 0.235, bound_by = ["M5.e"]}
