stress scan known answer
.include cells.spice
x1 lo hi well leg
.end
