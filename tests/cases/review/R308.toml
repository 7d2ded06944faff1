[cell]
ports = ["A", "Y", "VDD", "VSS"]

[[group]]
n = ["MN00", "MN01"]
p = ["MP00", "MP01", "MP02"]

[[group]]
n = ["MN10"]
p = ["MP10"]

[[group]]
n = ["MN20", "MN21", "MN22"]
p = ["MP20", "MP21"]

[[group]]
n = ["MN30", "MN31", "MN32"]
p = ["MP30", "MP31", "MP32"]

