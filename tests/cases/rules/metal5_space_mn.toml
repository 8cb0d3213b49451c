# the deck reports M2.b to M5.b, never the generic Mn.b
[kit]
metal5_space = {value = 0.21, rule = "Mn.b"}

[design]
site_width = {value = 0.48, bound_by = ["M2.a"]}
