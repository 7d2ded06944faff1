# the same crossing above the PMOS gate pads meets the rib's VDD strap over its contacts
tracks = [["metal1", 3.61]]
expect = "net a cannot be routed from column 0 to column 4 on any track"

pin = [
  [0, "p", "a", 4.28, 4.54, "sd"],
  [4, "p", "a", 4.28, 4.54, "sd"],
  [2, "n", "VSS", 0.0, 1.49, "rib"],
  [2, "p", "VDD", 2.87, 5.04, "rib"],
]
