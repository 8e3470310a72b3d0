* cm_zout.sp   cm_buffer output impedance and VDD rejection
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdd    vdd    0      dc {vdd}  ac 0
vsrc   vsrc   0      dc {vref} ac 0
rref   vsrc   vref   10k
ibias  0      ibias  {ibias}

* ib from the bias mirror, as in the filter; its other outputs idle
xbias  vdd    0      ibias  ib_sum ib_int1 ib_int2 ib ib_gb1 ib_gb2 bias_mirror

* ------------------------------------------------------------------------------
* Buffer and its load
* ------------------------------------------------------------------------------
* The 300 kOhm and 623 kOhm divider legs return to bp, which rests at vref.
x1     vdd    0      vref   vcm   ib    cm_buffer
cload  vcm    0      1p
rdiv   vcm    vsrc   923k
itest  0      vcm    dc 0   ac 0

.control
* output impedance
alter itest ac = 1
ac dec 20 10 100meg
let zout_kohm = mag(v(vcm)) / 1e3
meas ac cm_zout_1k_kohm  find zout_kohm at=1e3
meas ac cm_zout_10k_kohm find zout_kohm at=10e3

* supply rejection
alter itest ac = 0
alter vdd ac = 1
ac dec 20 10 100meg
let rej_db = -db(v(vcm))
meas ac cm_psrr_1k_db find rej_db at=1e3
.endc

.end
