# check_centre with its unit device one column right of the centre. The
# block tests build it under check_centre's name, so that the block's GDS
# holds another pattern than the design file that the check reads.
kit = "ihp-sg13g2"
primitive = "mos_array"
device = "sg13_lv_nmos"
w = "1u"
l = "0.5u"
ng = 1
pattern_file = "check_centre_off.pattern"

[nets]
A = {d = "G", g = "G", s = "VSS"}
B = {d = "D", g = "G", s = "S"}
