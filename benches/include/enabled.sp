* EN held high with the supply
VEN en_src vdd 0
