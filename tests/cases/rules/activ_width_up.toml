# Act.a is 0.15 um; one grid step above
[kit]
activ_width = {value = 0.155, rule = "Act.a"}

[design]
tie_width = {value = 0.30, bound_by = ["Act.a"]}
