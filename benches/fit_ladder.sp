* Ladder taps, source resistance to vctrl, and settling onto the filter
* Needs header.sp and cells.sp; no case parameters
.include header.sp
.include cells.sp

.param settle_code=6
.csparam vdd={vdd}
.csparam settle_code={settle_code}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 b0 0 0
vt1 b1 0 0
vt2 b2 0 0
vt3 b3 0 0
ren en cal_en 2k
rt0 b0 tap0 2k
rt1 b1 tap1 2k
rt2 b2 tap2 2k
rt3 b3 tap3 2k

xvcal vctrl cal_en tap0 tap1 tap2 tap3 vtap vdd 0 vcal
xlpf vctrl 0 lpf
Iforce 0 vctrl 0
Cw_vtap vtap 0 {cwire}

* filter discharged when the settling run starts
.ic v(vctrl)=0 v(xlpf.nz)=0
.option method=trap
.control
set wr_singlescale
set wr_vecnames
* each tap: vctrl with no current is the tap as the loop sees it, and its slope against a small
* current pushed in is the source resistance
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  let b = $k - 2 * floor($k / 2)
  let v = b * vdd
  alter vt0 = v
  let b = floor($k / 2) - 2 * floor($k / 4)
  let v = b * vdd
  alter vt1 = v
  let b = floor($k / 4) - 2 * floor($k / 8)
  let v = b * vdd
  alter vt2 = v
  let b = floor($k / 8)
  let v = b * vdd
  alter vt3 = v
  dc Iforce -0.2u 0.2u 0.1u
  wrdata tap_{$k}.txt v(vctrl) v(vtap)
end

* settling from 0 V onto one tap
let k = settle_code
let b = k - 2 * floor(k / 2)
let v = b * vdd
alter vt0 = v
let b = floor(k / 2) - 2 * floor(k / 4)
let v = b * vdd
alter vt1 = v
let b = floor(k / 4) - 2 * floor(k / 8)
let v = b * vdd
alter vt2 = v
let b = floor(k / 8)
let v = b * vdd
alter vt3 = v
tran 1n 8u 0 2n uic
wrdata settle.txt v(vctrl) v(vtap)
.endc
.end
