magic
tech ihp-sg13g2
magscale 1 x
timestamp 0
<< properties >>
string FIXED_BBOX 0 0 2400 756
<< end >>
