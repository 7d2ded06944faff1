# a PMOS-only net crosses a rib on the Metal1 track over the inner ptap1 side, where the rib has no contact
tracks = [["metal1", 1.83]]
expect = "routes"

pin = [
  [0, "p", "a", 4.28, 4.54, "sd"],
  [4, "p", "a", 4.28, 4.54, "sd"],
  [2, "n", "VSS", 0.0, 1.49, "rib"],
  [2, "p", "VDD", 2.87, 5.04, "rib"],
]
