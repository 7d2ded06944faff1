# a pin with a side that is neither n, p nor a
expect = "routes"

pin = [
  [0, "q", "a", 1.31, 1.57, "gate"], [2, "n", "a", 1.31, 1.57, "gate"],
]
