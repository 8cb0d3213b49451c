[kit]
activ_width = {value = 0.15}

[design]
tie_width = {value = 0.30, bound_by = ["Act.a"]}
