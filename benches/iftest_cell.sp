Orpwell iftest_cell: IF test switch on-resistance and open capacitance, the drawn cell alone
* ------------------------------------------------------------------
* iftest_cell.sp  IF test switch resistance and open capacitance
* ------------------------------------------------------------------

* ---- supply and test_en, high first ----
vdd  vdd     0 dc {vdd}
vten test_en 0 dc {vdd}

* ---- test pins at 0.75 V ----
vtp ift_p 0 dc 0.75 ac 1
vtn ift_n 0 dc 0.75 ac 1

* ---- IF nodes held at 0.9 V by the core's shunt half, through ammeters ----
vcm  cm 0  dc 0.9 ac 0
xrhp cm hp 0 sky130_fd_pr__res_high_po_5p73 W=5.73 L=8.4 mult=1 m=1
xrhn cm hn 0 sky130_fd_pr__res_high_po_5p73 W=5.73 L=8.4 mult=1 m=1
vmp  hp if_p 0
vmn  hn if_n 0

xdut ift_p ift_n test_en if_p if_n vdd 0 iftest

.control
* ---- switches closed ----
op
* No figure unless swg follows test_en: a lost gate would otherwise pass as a resistance.
let swg_on = v(xdut.swg)
let if_p_v = v(if_p)
let if_n_v = v(if_n)
print swg_on if_p_v if_n_v
if swg_on > 0.1
  echo "ERROR: iftest_cell: swg not low with test_en high"
  quit 1
else
  * small-signal resistance at 1 kHz, the same current through R_T and the switch
  ac lin 1 1k 1k
  let ip = -i(vtp)
  let in = -i(vtn)
  let ron_p = 1e-3 * real((v(xdut.tp) - v(if_p)) / ip)
  let ron_n = 1e-3 * real((v(xdut.tn) - v(if_n)) / in)
  let rpath_p = 1e-3 * real((v(ift_p) - v(if_p)) / ip)
  let rpath_n = 1e-3 * real((v(ift_n) - v(if_n)) / in)
  let ron_kohm = max(ron_p, ron_n)
  let rpath_kohm = max(rpath_p, rpath_n)
  echo "ron_p_kohm = $&ron_p"
  echo "ron_n_kohm = $&ron_n"
  echo "ron_kohm = $&ron_kohm"
  echo "rpath_p_kohm = $&rpath_p"
  echo "rpath_n_kohm = $&rpath_n"

  * ---- switches open, test pins tied to vss as in operation ----
  alter vten dc=0
  alter vtp dc=0 acmag=0
  alter vtn dc=0 acmag=0
  alter vcm acmag=1
  op
  let swg_off = v(xdut.swg)
  let vdd_v = v(vdd)
  print swg_off vdd_v
  if swg_off < vdd_v - 0.1
    echo "ERROR: iftest_cell: swg not at vdd with test_en low"
    quit 1
  else
    * capacitance that the open path adds to each IF node, at 10 MHz
    ac lin 1 10meg 10meg
    let w = 2 * pi * 10e6
    let coff_p = 1e15 * imag(i(vmp) / v(if_p)) / w
    let coff_n = 1e15 * imag(i(vmn) / v(if_n)) / w
    echo "coff_p_ff = $&coff_p"
    echo "coff_n_ff = $&coff_n"
  end
end
.endc
.end
