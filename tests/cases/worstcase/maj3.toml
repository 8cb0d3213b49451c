weights = {A = 1, B = 1, C = 1}
threshold = 2
unit_capacitor = 1.145
phi_net = "PHI"
threshold_net = "TH"
threshold_plate = "PT"
plates = {A = "PA", B = "PB", C = "PC"}
