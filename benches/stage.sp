* elkarb_stage rail delay, driven and loaded by stages
* The driving stage inverts, so its falling input gives the stage under test a rising edge on both rails.

vdd vdda 0 {vdd}
vss vssa 0 0
vc c 0 0
vin src 0 pwl(0 {vdd} 100p {vdd} 130p 0)
rin src in 300

xdrive in in c ia ib vdda vssa elkarb_stage
xdut ia ib c oa ob vdda vssa elkarb_stage
xload oa ob c la lb vdda vssa elkarb_stage

.option num_threads=1
.tran 1p 1.5n
.meas tran delay_a trig v(ia) val={vdd/2} rise=1 targ v(oa) val={vdd/2} fall=1
.meas tran delay_b trig v(ib) val={vdd/2} rise=1 targ v(ob) val={vdd/2} fall=1
.meas tran delay_ps param='max(delay_a, delay_b) * 1e12'
.meas tran skew_ps param='(delay_b - delay_a) * 1e12'
.end
