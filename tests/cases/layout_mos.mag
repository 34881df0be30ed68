magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -175 151 175 185
rect -175 -185 175 -151
<< metal1 >>
rect -67 61 -21 73
rect -67 1 -61 61
rect -27 1 -21 61
rect -67 -11 -21 1
rect 21 61 67 73
rect 21 -11 67 61
rect -29 -49 29 -43
rect -29 -89 29 -49
<< end >>
