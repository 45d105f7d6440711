miller_opamp operating point and stage gains of the unity follower at vcm

* FOLLOWER
VDD vdd 0 {vdd}
VCM inp 0 {vcm}
XDUT vdd 0 inp inn out miller_opamp
CLOAD out 0 {cload}
* Zero at DC, so the operating point is the closed loop's
VPROBE inn out dc 0 ac 0

.control
op
let vbn_mv = v(xdut.vbn)*1e3
let vbc_mv = v(xdut.vbc)*1e3
let tail_mv = v(xdut.xcore.tail)*1e3
let mirror_mv = v(xdut.xcore.mirror)*1e3
let x_mv = v(xdut.xcore.x)*1e3
let oc_mv = v(xdut.xcore.oc)*1e3
let out_mv = v(out)*1e3
let idd_ua = -i(vdd)*1e6
print vbn_mv
print vbc_mv
print tail_mv
print mirror_mv
print x_mv
print oc_mv
print out_mv
print idd_ua

* STAGE GAINS
* A volt injected between OUT and INN with INP held: the first stage sees
* v(inn) and drives X, the second stage drives OUT from X
alter vprobe acmag=1
ac dec 10 1 10
meas ac x_at_1hz find vm(xdut.xcore.x) at=1
meas ac inn_at_1hz find vm(inn) at=1
meas ac out_at_1hz find vm(out) at=1
let first_stage_db = db(x_at_1hz/inn_at_1hz)
let second_stage_db = db(out_at_1hz/x_at_1hz)
print first_stage_db
print second_stage_db
.endc
.end
