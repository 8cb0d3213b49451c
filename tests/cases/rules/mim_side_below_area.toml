# a square of MIM.a holds 1.2996 um2, below MIM.f
[kit]
mim_area = {value = 1.30, rule = "MIM.f"}

[design]
mim_side = {value = 1.14, bound_by = ["MIM.a", "MIM.f"]}
