[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {corner_index = 0}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
params = {corner_index = 0}
