* cmos_demux8_tran: 1:8 with its cmos_clkdiv on PRBS7, 2 Gb/s (3.5 Gb/s at the fast corner)

* the fast corner is the only one with vdd above 1.2 V
.param fast = {vdd > 1.23 ? 1 : 0}
.param fclk = {fast > 0.5 ? 3.5e9 : 2e9}
.param tclk = {1/fclk}
* the dynamic nodes float in the operating point, which fails at slow_cold without a shunt
.option reltol=1e-3 rshunt=1e12

vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vhalf half 0 {vdd/2}
vfref fref 0 {fclk*1e-9}

* clock and data from cmos drivers: 50 ps edges through 1 kohm, data changes on the clk falling edge
vclk clks 0 pulse(0 {vdd} {tclk/4} 50p 50p {tclk/2-50p} {tclk})
rclk clks clk 1k
vp2 p2 0 pwl(
+ 0.0p 0 2875.0p 0 2925.0p 1 3375.0p 1 3425.0p 0 5875.0p 0 5925.0p 1 6875.0p 1
+ 6925.0p 0 8875.0p 0 8925.0p 1 9375.0p 1 9425.0p 0 9875.0p 0 9925.0p 1 10375.0p 1
+ 10425.0p 0 11875.0p 0 11925.0p 1 13875.0p 1 13925.0p 0 14875.0p 0 14925.0p 1 15375.0p 1
+ 15425.0p 0 16875.0p 0 16925.0p 1 17375.0p 1 17425.0p 0 17875.0p 0 17925.0p 1 18875.0p 1
+ 18925.0p 0 19875.0p 0 19925.0p 1 21375.0p 1 21425.0p 0 21875.0p 0 21925.0p 1 22375.0p 1
+ 22425.0p 0 22875.0p 0 22925.0p 1 23375.0p 1 23425.0p 0 24375.0p 0 24425.0p 1 26875.0p 1
+ 26925.0p 0 27375.0p 0 27425.0p 1 27875.0p 1 27925.0p 0 29875.0p 0 29925.0p 1 31375.0p 1
+ 31425.0p 0 32875.0p 0 32925.0p 1 33375.0p 1 33425.0p 0 34375.0p 0 34425.0p 1 34875.0p 1
+ 34925.0p 0 35875.0p 0 35925.0p 1 36875.0p 1 36925.0p 0 37375.0p 0 37425.0p 1 38375.0p 1
+ 38425.0p 0 38875.0p 0 38925.0p 1 39375.0p 1 39425.0p 0 39875.0p 0 39925.0p 1 40875.0p 1
+ 40925.0p 0 41375.0p 0 41425.0p 1 43375.0p 1 43425.0p 0 43875.0p 0 43925.0p 1 44875.0p 1
+ 44925.0p 0 46375.0p 0 46425.0p 1 47375.0p 1 47425.0p 0 47875.0p 0 47925.0p 1 48375.0p 1
+ 48425.0p 0 49375.0p 0 49425.0p 1 49875.0p 1 49925.0p 0 50375.0p 0 50425.0p 1 51875.0p 1
+ 51925.0p 0 52375.0p 0 52425.0p 1 53875.0p 1 53925.0p 0 54875.0p 0 54925.0p 1 55875.0p 1
+ 55925.0p 0 56875.0p 0 56925.0p 1 57375.0p 1 57425.0p 0 57875.0p 0 57925.0p 1 58375.0p 1
+ 58425.0p 0 58875.0p 0 58925.0p 1 59375.0p 1 59425.0p 0
+ )
vp35 p35 0 pwl(
+ 0.0p 0 1642.9p 0 1692.9p 1 1928.6p 1 1978.6p 0 3357.1p 0 3407.1p 1 3928.6p 1
+ 3978.6p 0 5071.4p 0 5121.4p 1 5357.1p 1 5407.1p 0 5642.9p 0 5692.9p 1 5928.6p 1
+ 5978.6p 0 6785.7p 0 6835.7p 1 7928.6p 1 7978.6p 0 8500.0p 0 8550.0p 1 8785.7p 1
+ 8835.7p 0 9642.9p 0 9692.9p 1 9928.6p 1 9978.6p 0 10214.3p 0 10264.3p 1 10785.7p 1
+ 10835.7p 0 11357.1p 0 11407.1p 1 12214.3p 1 12264.3p 0 12500.0p 0 12550.0p 1 12785.7p 1
+ 12835.7p 0 13071.4p 0 13121.4p 1 13357.1p 1 13407.1p 0 13928.6p 0 13978.6p 1 15357.1p 1
+ 15407.1p 0 15642.9p 0 15692.9p 1 15928.6p 1 15978.6p 0 17071.4p 0 17121.4p 1 17928.6p 1
+ 17978.6p 0 18785.7p 0 18835.7p 1 19071.4p 1 19121.4p 0 19642.9p 0 19692.9p 1 19928.6p 1
+ 19978.6p 0 20500.0p 0 20550.0p 1 21071.4p 1 21121.4p 0 21357.1p 0 21407.1p 1 21928.6p 1
+ 21978.6p 0 22214.3p 0 22264.3p 1 22500.0p 1 22550.0p 0 22785.7p 0 22835.7p 1 23357.1p 1
+ 23407.1p 0 23642.9p 0 23692.9p 1 24785.7p 1 24835.7p 0 25071.4p 0 25121.4p 1 25642.9p 1
+ 25692.9p 0 26500.0p 0 26550.0p 1 27071.4p 1 27121.4p 0 27357.1p 0 27407.1p 1 27642.9p 1
+ 27692.9p 0 28214.3p 0 28264.3p 1 28500.0p 1 28550.0p 0 28785.7p 0 28835.7p 1 29642.9p 1
+ 29692.9p 0 29928.6p 0 29978.6p 1 30785.7p 1 30835.7p 0 31357.1p 0 31407.1p 1 31928.6p 1
+ 31978.6p 0 32500.0p 0 32550.0p 1 32785.7p 1 32835.7p 0 33071.4p 0 33121.4p 1 33357.1p 1
+ 33407.1p 0 33642.9p 0 33692.9p 1 33928.6p 1 33978.6p 0 34214.3p 0 34264.3p 1 36214.3p 1
+ 36264.3p 0 37928.6p 0 37978.6p 1 38214.3p 1 38264.3p 0 39642.9p 0 39692.9p 1 40214.3p 1
+ 40264.3p 0 41357.1p 0 41407.1p 1 41642.9p 1 41692.9p 0 41928.6p 0 41978.6p 1 42214.3p 1
+ 42264.3p 0 43071.4p 0 43121.4p 1 44214.3p 1 44264.3p 0 44785.7p 0 44835.7p 1 45071.4p 1
+ 45121.4p 0 45928.6p 0 45978.6p 1 46214.3p 1 46264.3p 0 46500.0p 0 46550.0p 1 47071.4p 1
+ 47121.4p 0 47642.9p 0 47692.9p 1 48500.0p 1 48550.0p 0 48785.7p 0 48835.7p 1 49071.4p 1
+ 49121.4p 0 49357.1p 0 49407.1p 1 49642.9p 1 49692.9p 0 50214.3p 0 50264.3p 1 51642.9p 1
+ 51692.9p 0 51928.6p 0 51978.6p 1 52214.3p 1 52264.3p 0 53357.1p 0 53407.1p 1 54214.3p 1
+ 54264.3p 0 55071.4p 0 55121.4p 1 55357.1p 1 55407.1p 0 55928.6p 0 55978.6p 1 56214.3p 1
+ 56264.3p 0 56785.7p 0 56835.7p 1
+ )
e2 d2 0 p2 0 {vdd*(1-fast)}
e35 dins d2 p35 0 {vdd*fast}
rdin dins din 1k

x1 din clk word q0 q1 q2 q3 q4 q5 q6 q7 vddd 0 cmos_demux8
xdiv clk word logic vddc 0 cmos_clkdiv

* the seven other lanes load clk and clk_word with their input inverters
xckp ckl clk vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=7
xckn ckl clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=7
xcwp cwl word vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=7
xcwn cwl word 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=7
cckl ckl 0 21f
ccwl cwl 0 17f
cword word 0 20f
clogic logic 0 20f
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

.control
tran 1p 56n 0 10p
rusage trantime
let h = v(half)[0]
let tclk = 1e-9/v(fref)[0]
let tv = time
let n = length(tv)
let tend = tv[n-1]
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1

* words read five clk cycles after each clk_word rise
meas tran word_rise when v(word)=$&h rise=1 td=14n
let nwords = 0
let got = vector(256)*0
let t_read = word_rise + 5*tclk
while t_read lt tend and nwords lt 24
  let base = 8*nwords
  let k = 0
  while k lt 8
    meas tran level find v(q$&k) at=$&t_read
    let got[base+k] = level gt h
    let k = k + 1
  end
  let nwords = nwords + 1
  let t_read = t_read + 8*tclk
end

* distance from each register clock edge to the shift register's changes,
* looked for within a clk cycle either side
let setup_ps = 1e6
let hold_ps = 1e6
let t_word = word_rise
while t_word + 2*tclk lt tend
  meas tran edge when v(x1.cw)=$&h rise=1 td=$&t_word
  let lo = mean(tv lt edge - tclk)*n
  let hi = mean(tv lt edge + tclk)*n
  let tw = tv[lo,hi]
  let m = length(tw)
  let j = 1
  while j le 8
    let s = v(x1.s$&j)[lo,hi]
    let i = 1
    while i lt m
      if (s[i-1] - h)*(s[i] - h) lt 0
        let d = (tw[i] - edge)*1e12
        if d lt 0 and -d lt setup_ps
          let setup_ps = -d
        end
        if d ge 0 and d lt hold_ps
          let hold_ps = d
        end
      end
      let i = i + 1
    end
    let j = j + 1
  end
  let t_word = t_word + 8*tclk
end

* align the words to the sequence at the offset with the fewest errors
let bits = 8*nwords
let errors = bits
let offset = -1
let o = 0
while o lt 127
  let e = 0
  let k = 0
  while k lt bits
    if got[k] ne prbs[o+k]
      let e = e + 1
    end
    let k = k + 1
  end
  if e lt errors
    let errors = e
    let offset = o
  end
  let o = o + 1
end

meas tran idd_avg avg i(vddd) from=14n to=56n
meas tran iddc_avg avg i(vddc) from=14n to=56n
let idd_ua = -idd_avg*1e6
let idd_clkdiv_ua = -iddc_avg*1e6
let fclk_ghz = v(fref)[0]
let setup_ui = setup_ps*1e-12/tclk
let hold_ui = hold_ps*1e-12/tclk
echo fclk_ghz = $&fclk_ghz
echo words = $&nwords
echo bits_compared = $&bits
echo errors = $&errors
echo offset = $&offset
echo setup_ps = $&setup_ps
echo hold_ps = $&hold_ps
echo setup_ui = $&setup_ui
echo hold_ui = $&hold_ui
echo idd_ua = $&idd_ua
echo idd_clkdiv_ua = $&idd_clkdiv_ua
.endc
