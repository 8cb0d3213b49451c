# MIM.a is 1.14 um; a square one grid step narrower
[kit]
mim_width = {value = 1.14, rule = "MIM.a"}

[design]
mim_side = {value = 1.135, bound_by = ["MIM.a", "MIM.f"]}
