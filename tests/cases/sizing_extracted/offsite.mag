magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string FIXED_BBOX 0 0 2401 756
<< end >>
