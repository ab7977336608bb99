stress scan order
.include cells.spice
x1 a1 g1 0 b1 stress_pair
x2 a2 g2 0 b2 stress_pair
.end
