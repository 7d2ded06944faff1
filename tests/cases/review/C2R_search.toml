[cell]
ports = ["A", "B", "RESET_B", "Y", "VDD", "VSS"]
order = "search"
state_pairs = [["S0", "S2"], ["S1", "S3"]]

# this order gave the fewest sites and the least Metal2 of the orders that keep each state
# pair across the rib (41 sites, 12.2 um2)

# guard stage and keeper
[[group]]
n = ["MNGA2", "MNGA0", "MNGB0", "MNGB2", "MNGC2", "MNGC0"]
p = ["MPGA2", "MPGA0", "MPGB0", "MPGB2", "MPGC2", "MPGC0"]

[[group]]
n = ["MNK", "MNKF"]
p = ["MPK", "MPKF"]

# S0 and S1
[[group]]
n = ["MN0R", "MN0B", "MN0A", "MN0F", "MN0FA", "MN0FB"]
p = ["MP0R", "MP0B", "MP0A", "MP0F", "MP0FA", "MP0FB"]

[[group]]
n = ["MN1"]
p = ["MP1"]

# S2 and S3, behind the rib that keeps each state pair's drains apart
[[group]]
rib = true

[[group]]
n = ["MN2FB", "MN2FA", "MN2F", "MN2A", "MN2B", "MN2R"]
p = ["MP2FB", "MP2FA", "MP2F", "MP2A", "MP2B", "MP2R"]

[[group]]
n = ["MN3"]
p = ["MP3"]
