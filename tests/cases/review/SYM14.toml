[cell]
ports = ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "A8", "A9", "A10", "A11", "A12", "A13", "Y0", "Y1", "Y2", "Y3", "Y4", "Y5", "Y6", "Y7", "Y8", "Y9", "Y10", "Y11", "Y12", "Y13", "VDD", "VSS"]

[[group]]
n = ["MN0"]
p = ["MP0"]

[[group]]
n = ["MN1"]
p = ["MP1"]

[[group]]
n = ["MN2"]
p = ["MP2"]

[[group]]
n = ["MN3"]
p = ["MP3"]

[[group]]
n = ["MN4"]
p = ["MP4"]

[[group]]
n = ["MN5"]
p = ["MP5"]

[[group]]
n = ["MN6"]
p = ["MP6"]

[[group]]
n = ["MN7"]
p = ["MP7"]

[[group]]
n = ["MN8"]
p = ["MP8"]

[[group]]
n = ["MN9"]
p = ["MP9"]

[[group]]
n = ["MN10"]
p = ["MP10"]

[[group]]
n = ["MN11"]
p = ["MP11"]

[[group]]
n = ["MN12"]
p = ["MP12"]

[[group]]
n = ["MN13"]
p = ["MP13"]
