[cell]
ports = ["Y", "VDD", "VSS"]
order = "search"

[[group]]
n = ["MN00", "MN01"]
p = ["MP00"]

[[group]]
n = ["MN10"]
p = ["MP10"]

