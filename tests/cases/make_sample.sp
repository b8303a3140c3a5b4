* Generator of the real ngspice records that the tests of measure.fourier read:
*   ngspice_tran.txt    transient, wr_singlescale + wr_vecnames (the format the benches write)
*   ngspice_nonames.txt the same kind of record written without wr_vecnames (must be refused)
*   ngspice_ac.txt      an .ac record, complex vectors (must be refused)
* Run from tests/cases with ngspice 45:  ngspice -b make_sample.sp
* A 0.1 V peak, 10 MHz sine on 0.75 V DC drives an RC low pass (1 kohm, 10 pF, corner
* 15.92 MHz): at 10 MHz the output tone is 0.1 / sqrt(1 + (2 pi 10e6 1e3 10e-12)^2)
* = 0.084673 V peak, with DC 0.75 V; the RC (10 ns) has settled by 100 ns.
* Ideal parts: this is a test signal, not part of the macro.
vin in 0 sin(0.75 0.1 10meg) ac 1
r1 in out 1k
c1 out 0 10p
.control
set wr_singlescale
set wr_vecnames
tran 2.5n 200n 0 2.5n
wrdata ngspice_tran.txt v(in) v(out)
unset wr_vecnames
tran 2.5n 20n 0 2.5n
wrdata ngspice_nonames.txt v(in) v(out)
set wr_vecnames
ac dec 2 1meg 100meg
wrdata ngspice_ac.txt v(out)
.endc
.end
