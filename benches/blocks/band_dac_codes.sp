* band_dac sink current per code, iband held where the vco's mirror puts it
.param bit0=0 bit1=0 bit2=0 vband=0.65
vcc vcc 0 dc {vcc}
vccd vccd 0 dc {vcc}
vdd vdd 0 dc {vdd}
xbias nbias vctl vcc vdd 0 bias
vb0 b0 0 dc {bit0*vdd}
vb1 b1 0 dc {bit1*vdd}
vb2 b2 0 dc {bit2*vdd}
viband vcc iband dc {vband}
xdac b0 b1 b2 iband nbias vccd vdd 0 band_dac
.control
set vce_max = 0
set vbc_max = -1
set mos_max = 0
set dnl_max = 0
let sink = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let v0 = c - 2*floor(c/2)
  let v1 = floor(c/2) - 2*floor(c/4)
  let v2 = floor(c/4)
  alterparam bit0 = $&v0
  alterparam bit1 = $&v1
  alterparam bit2 = $&v2
  foreach drop 0.5 0.65 0.9
    alterparam vband = $drop
    reset
    op
  let t = v(xdac.vcas) - v(xdac.vg)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xdac.vcas) - v(xdac.vcas)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xdac.vg) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.vg) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.vg) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.vg) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(iband) - v(xdac.a0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xdac.vcas) - v(iband)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xdac.a0) - v(b0))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - v(xdac.s0))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b0) - v(xdac.s0))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s0) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(iband) - v(xdac.a1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xdac.vcas) - v(iband)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xdac.a1) - v(b1))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - v(xdac.s1))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b1) - v(xdac.s1))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s1) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(iband) - v(xdac.a2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xdac.vcas) - v(iband)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xdac.a2) - v(b2))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - v(xdac.s2))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b2) - v(xdac.s2))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s2) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  end
  alterparam vband = 0.65
  reset
  op
  let ua = i(viband)*1e6
  echo i_code{$code}_ua = $&ua
  let const.sink[$code] = ua
  setplot const
end
setplot const
let lsb_ua = (sink[7] - sink[0])/7
let dnl = vector(7)
let k = 0
while k < 7
  let dnl[k] = (sink[k+1] - sink[k])/lsb_ua - 1
  let k = k + 1
end
let dnl_max_lsb = vecmax(abs(dnl))
echo lsb_ua = $&lsb_ua
echo dnl_max_lsb = $&dnl_max_lsb
echo vce_max_v = $vce_max
echo vbc_max_v = $vbc_max
echo mos_max_v = $mos_max
.endc
