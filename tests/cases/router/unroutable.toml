# two nets overlap and there is one track
tracks = [["poly", 2.13]]
expect = "net b cannot be routed from column 1 to column 3 on any track"

pin = [
  [0, "n", "a", 1.31, 1.57, "gate"], [2, "n", "a", 1.31, 1.57, "gate"],
  [1, "n", "b", 1.31, 1.57, "gate"], [3, "n", "b", 1.31, 1.57, "gate"],
]
