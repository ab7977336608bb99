stress scan without mos
r1 a 0 1k
.end
