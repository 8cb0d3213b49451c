# Gat.a3 is 0.45 um in sg13g2_maximal.drc; one grid step below
[kit]
nmos_length = {value = 0.445, rule = "Gat.a3"}

[design]
row_height = {value = 5.04, bound_by = ["Gat.a3"]}
