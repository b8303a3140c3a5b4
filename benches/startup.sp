Orpwell startup: supply ramp 0 to vdd in 1 us, LO stopped, every node from 0 V
* Start-up row: from a 1 us supply ramp with every node at 0 V, the time until the IF
* common mode (the core's cm node) and the IF output are within 10 mV of their final
* values, at most 10 us. Measured from the start of the ramp (t = 0) by startup_post.py
* (measure.settle), over a 40 us record whose last 10 us must show both nodes settled.
* LO stopped: both LO sides static at 0 V through their 50 ohm (the state of a stopped
* LO on silicon); no RF tone; trim code 0.
.include ../spice/orpwell.spice
.include env.spice

vdd vdd 0 pwl(0 0 1u {vdd})
xenv rfg_p rfg_n lo_p lo_n if_out iref t0 t1 t2 t3 vdd macroenv code=0
xdut rfg_p rfg_n lo_p lo_n if_out iref t0 t1 t2 t3 vdd 0 orpwell

.save v(if_out) v(xdut.xm.cm) v(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 5n 40u 0 20n uic
meas tran vdd_end find v(vdd) at=40u
meas tran cm_end find v(xdut.xm.cm) at=40u
meas tran out_end find v(if_out) at=40u
wrdata startup.txt v(xdut.xm.cm) v(if_out)
.endc
.end
