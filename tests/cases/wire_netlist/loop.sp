two paths from the driver to one node
Vstep in 0 1.8
Rdrive in a 100
Rleft a b 50
Rright a c 60
Rclose b c 70
Cb b 0 1f
Cc c 0 1f
Ca a 0 1f
.end
