splitter_unit: development bench of the decay splitter

* SUPPLIES
VDD vdd 0 {vdd}

* IS
IIS vdd is 1u
RIS vdd is 10Meg

* CONTROLS
VD0 d0s 0 0
VD1 d1s 0 0
VD2 d2s 0 0
VD3 d3s 0 0
RD0 d0s decay0 1k
RD1 d1s decay1 1k
RD2 d2s decay2 1k
RD3 d3s decay3 1k

* DUT
* LEAK held at a storage-gate voltage
VLEAK lk 0 0.9
XDUT is decay0 decay1 decay2 decay3 lk vdd 0 splitter

* CONTROL
.control
op
let vv = v(vdd)
set vdd = $&vv
let vi = v(is)
echo "vis = $&vi"
let i0 = -i(vleak)
set i0 = $&i0
let i0p = -i(vleak)*1e12
echo "leak_d0_pa = $&i0p"
set lst = ( $i0 )
let n = 1
while n le 15
  let b0 = $vdd*(n - 2*floor(n/2))
  let b1 = $vdd*(floor(n/2) - 2*floor(n/4))
  let b2 = $vdd*(floor(n/4) - 2*floor(n/8))
  let b3 = $vdd*(floor(n/8) - 2*floor(n/16))
  set nn = $&n
  alter VD0 dc = $&b0
  alter VD1 dc = $&b1
  alter VD2 dc = $&b2
  alter VD3 dc = $&b3
  op
  let il = -i(vleak)
  let iln = il*1e9
  echo "leak_na_d$nn = $&iln"
  set ilv = $&il
  set lst = ( $lst $ilv )
  let n = $nn + 1
end
set i15 = $ilv
let stp = ($i15 - $i0)/15
let stpn = stp*1e9
echo "step_na = $&stpn"
let dm = 0
let ip = $i0
set lst = ( $lst )
shift lst
foreach v $lst
  let d = abs(($v - ip)/stp - 1)
  let dm = dm*(dm ge d) + d*(d gt dm)
  let ip = $v
end
echo "dnl_max_lsb = $&dm"
* sensitivity to where LEAK sits, DECAY = 8
alter VD0 dc = 0
alter VD1 dc = 0
alter VD2 dc = 0
alter VD3 dc = $vdd
op
let im = -i(vleak)
set im = $&im
alter VLEAK dc = 0.5
op
let ilo = -i(vleak)
set ilo = $&ilo
alter VLEAK dc = 1.3
op
let ihi = -i(vleak)
let vs = 100*(ihi - $ilo)/$im
echo "vsens_pct = $&vs"
.endc
.end
