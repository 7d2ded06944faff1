# in columns 3 to 5 a gate joins a full-width PMOS diffusion, and a Via1 pad kept for the block
# router stops the lane from jumping, so no Metal1 trunk crosses them; a, b and c cross, two on
# the poly tracks and one on Metal2
expect = "one metal2"

pin = [
  [3, "n", "x3", 1.31, 1.57, "gate"], [3, "p", "x3", 3.46, 4.54, "sd"], [3, "a", "x3", 2.375, 2.665, "access"],
  [4, "n", "x4", 1.31, 1.57, "gate"], [4, "p", "x4", 3.46, 4.54, "sd"], [4, "a", "x4", 2.375, 2.665, "access"],
  [5, "n", "x5", 1.31, 1.57, "gate"], [5, "p", "x5", 3.46, 4.54, "sd"], [5, "a", "x5", 2.375, 2.665, "access"],
  [0, "n", "a", 1.31, 1.57, "gate"], [6, "n", "a", 1.31, 1.57, "gate"],
  [0, "p", "b", 3.09, 3.35, "gate"], [6, "p", "b", 3.09, 3.35, "gate"],
  [1, "n", "c", 1.31, 1.57, "gate"], [7, "n", "c", 1.31, 1.57, "gate"],
]
