[kit]
metal2_space = {value = 0.21, rule = "M2.b"}

[design]
site_width = {value = 0.48, bound_by = ["M2.a", "Mn.b"]}
