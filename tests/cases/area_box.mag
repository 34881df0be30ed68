magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 100
rect 1000 2000 1200 2200
<< end >>
