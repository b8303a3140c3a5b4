Orpwell ifamp_cell: IF amplifier gain at 10 MHz, the drawn cell alone at trim code 0
* ------------------------------------------------------------------
* ifamp_cell.sp  IF amplifier gain, drawn cell alone, code 0
* ------------------------------------------------------------------

* ---- supply and bias, auxs open ----
vdd vdd 0 dc {vdd}
iref vdd iref 10u
xbias iref vbtail vbtail2 vbrf vcmref vbload vbn vbcas vbmain vbaux vbp_dac vdd 0 bias

* ---- IF source, the core's shunt half (0.54 kohm) a side about 0.9 V ----
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180
xrsp sp in_p 0 sky130_fd_pr__res_high_po_5p73 W=5.73 L=8.4 mult=1 m=1
xrsn sn in_n 0 sky130_fd_pr__res_high_po_5p73 W=5.73 L=8.4 mult=1 m=1

* ---- amplifier and load, 2 pF || 10 kohm to 0.75 V ----
xamp in_p in_n out auxs vbn vbcas vbmain vbaux vdd 0 ifamp
vcml vcml 0 0.75
rl out vcml 10k
cl out vcml 2p
* test current for the output resistance, off for the gain
iout 0 out dc 0 ac 0

.control
* ---- operating point ----
op
* No figure unless out sits inside its swing: a lost bias would otherwise pass as a low gain.
let out_v = v(out)
print out_v
if (out_v < 0.45) | (out_v > 1.05)
  echo "ERROR: ifamp_cell has no valid operating point (out outside 0.45-1.05 V)"
  quit 1
else
  * gain at 10 MHz, differential input at the pins
  ac lin 1 10meg 10meg
  let rsrc_kohm = -1e-3 * real((v(sp) - v(in_p)) / i(vsp))
  let gain_db = real(db(v(out) / (v(in_p) - v(in_n))))
  print rsrc_kohm gain_db

  * output resistance at 100 kHz, the load's 10 kohm taken off
  alter vsp acmag=0
  alter vsn acmag=0
  alter iout acmag=1
  ac lin 1 100k 100k
  let rout_kohm = 1e-3 / (real(1 / v(out)) - 1e-4)
  print rout_kohm
end
.endc
.end
