[cell]
ports = ["A", "Y", "VDD", "VSS"]

[[group]]
n = ["MN00"]
p = ["MP00"]

[[group]]
n = ["MN10", "MN11", "MN12"]
p = ["MP10", "MP11"]

