product of the two stage gains gm/gds of miller_opamp at the follower's operating point
VDD vdd 0 {vdd}
VCM inp 0 {vcm}
XDUT vdd 0 inp out out miller_opamp
CLOAD out 0 {cload}
.control
op
let first = @n.xdut.xm2.nsg13_lv_nmos[gm]/(@n.xdut.xm2.nsg13_lv_nmos[gds] + @n.xdut.xm4.nsg13_lv_pmos[gds])
let second = @n.xdut.xm6.nsg13_lv_pmos[gm]/(@n.xdut.xm6.nsg13_lv_pmos[gds] + @n.xdut.xm7.nsg13_lv_nmos[gds])
let stage_gain_db = db(first*second)
print stage_gain_db
.endc
.end
