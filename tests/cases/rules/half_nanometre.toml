# 0.1505 um is half a nanometre past 150 nm
[kit]
activ_width = {value = 0.1505, rule = "Act.a"}

[design]
tie_width = {value = 0.30, bound_by = ["Act.a"]}
