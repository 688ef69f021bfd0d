kind = "cells"
kit = "sky130"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6 V
temp = 100
