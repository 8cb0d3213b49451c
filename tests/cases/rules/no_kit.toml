[design]
tie_width = {value = 0.30, bound_by = ["Act.a"]}
