[cell]
ports = ["B", "Y", "VDD", "VSS"]
order = "search"

[[group]]
n = ["MN00"]
p = ["MP00"]

