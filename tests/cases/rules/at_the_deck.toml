# every value exactly as the deck has it: main JSON, sg13g2_maximal.drc literal, metal loop, offgrid loop
[kit]
grid = {value = 0.005, rule = "activ_drw_Offgrid"}
activ_width = {value = 0.15, rule = "Act.a"}
nmos_length = {value = 0.45, rule = "Gat.a3"}
metal5_space = {value = 0.21, rule = "M5.b"}

[design]
site_width = {value = 0.48, bound_by = ["M2.a", "M2.b", "V1.a", "V1.b"]}
