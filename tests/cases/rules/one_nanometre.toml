# the smallest value the table can hold
[kit]
activ_width = {value = 0.001, rule = "Act.a"}

[design]
tie_width = {value = 0.30, bound_by = ["Act.a"]}
