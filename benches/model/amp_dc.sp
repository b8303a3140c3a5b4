Orpwell model bench: IF amplifier DC transfer, gates forced, every code
* ------------------------------------------------------------------
* amp_dc.sp  IF amplifier DC transfer with its gates forced
* ------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

* ---- settings ----
* km, ka: gate over input share of the main and aux gates at 10 MHz
.param vsup=1.5 b0=0 b1=0 b2=0 b3=0 km=1 ka=1 rh=1e12 vo=0.75
vsup vdd 0 {vsup}
iref vdd iref 10u

* ---- trim pins through 1 kohm ----
vt0 t0 0 {b0*vsup}
rt0 t0 trim0 1k
vt1 t1 0 {b1*vsup}
rt1 t1 trim1 1k
vt2 t2 0 {b2*vsup}
rt2 t2 trim2 1k
vt3 t3 0 {b3*vsup}
rt3 t3 trim3 1k

* ---- IF load, and a hold on if_out for the transconductance ----
* rh = 1 ohm holds if_out at vo (its operating point) and i(vhold) is the output current;
* rh = 1 tohm frees it into the load.
rl out vcml 10k
vcml vcml 0 0.75
vhold hold 0 dc {vo}
rhold out hold {rh}

* ---- the IF amplifier with its DAC and the bias leaf, as in the macro ----
* Only gates load the bias leaf's other outputs in the macro, so they are left open here.
xbias iref vbtail vbtail2 vbrf vcmref vbload vbn vbcas vbmain vbaux vbp_dac vdd 0 bias
xifamp in_p in_n out auxs vbn vbcas vbmain vbaux vdd 0 ifamp
xidac trim0 trim1 trim2 trim3 vbp_dac auxs vdd 0 idac
rinp in_p 0 1g
rinn in_n 0 1g

* ---- gates forced about their bias ----
* The input caps pass no DC, so the sweep drives the four gates through sources from their
* bias nodes, each scaled by its share of the input at 10 MHz. The bias resistors then
* carry no current into the bias nodes.
vdm dm 0 dc 0
egp xifamp.gmp vbmain dm 0 {km/2}
egn xifamp.gmn vbmain dm 0 {-km/2}
eap xifamp.gap vbaux  dm 0 {ka/2}
ean xifamp.gan vbaux  dm 0 {-ka/2}

@CONTROL@
.end
