# one row of two-micron units on EmWind, A on the left and B on the right
# A1 square at (1, 1); A2 an L, the 1 x 1 square less its upper right quarter, at (35/12, 11/12)
# B1 a square ring, 1 x 1 less a 0.3 x 0.3 hole at (4.75, 0.75), at ((5 - 0.4275) / 0.91, (1 - 0.0675) / 0.91)
# B2 and B3 are the two units of a half, weight 0.25 each, at (7, 1) and (9, 1)
# A = ((1 + 35/12) / 2, (1 + 11/12) / 2) = (1.958333, 0.958333)
# B = ((5.024725 + 0.25 * 7 + 0.25 * 9) / 1.5, (1.024725 + 0.25 + 0.25) / 1.5) = (6.016484, 1.016484)
# offset = hypot(4.058150, 0.058150) = 4.058567

cell = "centroid_lopsided"
layer = "EmWind"
matched = ["A", "B"]

[expected]
A = [1.958333, 0.958333]
B = [6.016484, 1.016484]
offset = 4.058567

[[unit]]
device = "A"
weight = 1.0
box = [0.0, 0.0, 2.0, 2.0]
hulls = [[[0.5, 0.5], [1.5, 0.5], [1.5, 1.5], [0.5, 1.5]]]

[[unit]]
device = "A"
weight = 1.0
box = [2.0, 0.0, 4.0, 2.0]
hulls = [[[2.5, 0.5], [3.5, 0.5], [3.5, 1.0], [3.0, 1.0], [3.0, 1.5], [2.5, 1.5]]]

[[unit]]
device = "B"
weight = 1.0
box = [4.0, 0.0, 6.0, 2.0]
hulls = [[[4.5, 0.5], [5.5, 0.5], [5.5, 1.5], [4.5, 1.5]]]
holes = [[[4.6, 0.6], [4.9, 0.6], [4.9, 0.9], [4.6, 0.9]]]

[[unit]]
device = "B"
weight = 0.25
box = [6.0, 0.0, 8.0, 2.0]
hulls = [[[6.5, 0.5], [7.5, 0.5], [7.5, 1.5], [6.5, 1.5]]]

[[unit]]
device = "B"
weight = 0.25
box = [8.0, 0.0, 10.0, 2.0]
hulls = [[[8.5, 0.5], [9.5, 0.5], [9.5, 1.5], [8.5, 1.5]]]

[[unit]]
device = "dummy"
weight = 0.0
box = [10.0, 0.0, 12.0, 2.0]
hulls = [[[10.5, 0.5], [11.5, 0.5], [11.5, 1.5], [10.5, 1.5]]]
