[cell]
ports = ["A", "Y", "VDD", "VSS"]

[[group]]
n = ["MN00", "MN01", "MN02"]
p = ["MP00", "MP01"]

