[cell]
ports = ["B", "Y", "VDD", "VSS"]

[[group]]
n = ["MN00", "MN01", "MN02"]
p = ["MP00"]

[[group]]
n = ["MN10"]
p = ["MP10", "MP11"]

