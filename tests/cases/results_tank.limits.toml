kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "cold"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "coupling_ratio"
figure = "tank.coupling_ratio"
min = 6
max = 10
