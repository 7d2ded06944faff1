# C2R placed without its contacted ribs, so its inner ring sides run past the contact reach
[cell]
ports = ["A", "B", "RESET_B", "Y", "VDD", "VSS"]
state_pairs = [["S0", "S2"], ["S1", "S3"]]

# left half: S0 and S1
[[group]]
n = ["MN0R", "MN0B", "MN0A", "MN0F", "MN0FA", "MN0FB"]
p = ["MP0R", "MP0B", "MP0A", "MP0F", "MP0FA", "MP0FB"]

[[group]]
n = ["MN1"]
p = ["MP1"]

[[group]]
n = ["MNGA2", "MNGA0", "MNGB0", "MNGB2", "MNGC2", "MNGC0"]
p = ["MPGA2", "MPGA0", "MPGB0", "MPGB2", "MPGC2", "MPGC0"]

[[group]]
n = ["MNK", "MNKF"]
p = ["MPK", "MPKF"]

[[group]]
n = ["MN3"]
p = ["MP3"]

[[group]]
n = ["MN2FB", "MN2FA", "MN2F", "MN2A", "MN2B", "MN2R"]
p = ["MP2FB", "MP2FA", "MP2F", "MP2A", "MP2B", "MP2R"]
