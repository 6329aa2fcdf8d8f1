magic
tech ihp-sg13g2
magscale 1 2
<< hvnmos >>
rect 0 0 ten 10
<< end >>
