[cell]
ports = ["A", "Y", "VDD", "VSS"]

[[group]]
n = ["MN0"]
p = ["MP0"]
