[kit]
activ_width = {rule = "Act.a"}

[design]
tie_width = {value = 0.30, bound_by = ["Act.a"]}
