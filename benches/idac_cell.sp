Orpwell idac_cell: current DAC output at each of its 16 codes
* ------------------------------------------------------------------
* idac_cell.sp  current DAC transfer over its 16 codes
* ------------------------------------------------------------------

* ---- the DAC and its reference ----
* The output is held 0.2 V below vdd, the least that the aux pair's source leaves across
* unit and switch.
.param b0=0 b1=0 b2=0 b3=0
vdd   vdd  0    {vdd}
iref  vdd  iref 10u
vaux  auxs 0    {vdd - 0.2}

xbias iref vbtail vbtail2 vbrf vcmref vbload vbn vbcas vbmain vbaux vbp_dac vdd 0 bias
xidac trim0 trim1 trim2 trim3 vbp_dac auxs vdd 0 idac

* trim pins: static CMOS levels through 1 kohm
vt0 t0 0 {b0 * vdd}
rt0 t0 trim0 1k
vt1 t1 0 {b1 * vdd}
rt1 t1 trim1 1k
vt2 t2 0 {b2 * vdd}
rt2 t2 trim2 1k
vt3 t3 0 {b3 * vdd}
rt3 t3 trim3 1k

.control
let iout = vector(16) * 0
let code = 0

* output current at each code
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  op
  let iout[code] = op1.i(vaux)
  destroy op1
  let code = code + 1
end

* linearity against the end-point line
let lsb   = (iout[15] - iout[0]) / 15
let step  = iout[1,15] - iout[0,14]
let dnl   = step / lsb - 1
let line  = iout[0] + lsb * vector(16)
let inl   = (iout - line) / lsb
let dnl_max  = vecmax(abs(dnl))
let inl_max  = vecmax(abs(inl))
let step_min = vecmin(step) * 1e6
let fs       = iout[15] * 1e6
let lsb_u    = lsb * 1e6
let zero     = iout[0] * 1e9

echo "fs_ua = $&fs"
echo "lsb_ua = $&lsb_u"
echo "step_min_ua = $&step_min"
echo "code0_na = $&zero"
echo "inl_max_lsb = $&inl_max"
echo "dnl_max_lsb = $&dnl_max"
.endc
.end
