# the offgrid checks use GRID = 5.nm; one grid step above
[kit]
grid = {value = 0.010, rule = "activ_drw_Offgrid"}

[design]
site_width = {value = 0.48, bound_by = ["M2.a"]}
