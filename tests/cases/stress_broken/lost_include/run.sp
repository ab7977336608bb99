stress scan with a lost include
.include missing.spice
x1 lo hi well leg
.end
