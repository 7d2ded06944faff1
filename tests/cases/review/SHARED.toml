[cell]
ports = ["A", "B", "Y", "VDD", "VSS"]

[[group]]
n = ["MN0"]
p = ["MP0", "MP1"]
