<< metal1 >>
rect -67 61 -21 73
rect 21 61 67 73
<< end >>
