* alexander_pd: clock late for 1.5 ns, early for 1.5 ns, then no transitions

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vctl vctl 0 1.6

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* sampler outputs 20 ps after their clock edges: d0 at clk_i rising, e0 0.5 UI later, d1, e1
* late: e takes the following bit (11 transitions in 24 UI), early: the preceding one (8 in 24 UI)
vd0p d0p_s vcc pwl(0p 0 460p 0 480p -0.3 585p -0.3 605p 0 710p 0 730p -0.3 960p -0.3 980p 0 1085p 0 1105p -0.3 1210p -0.3 1230p 0 1335p 0 1355p -0.3 1835p -0.3 1855p 0 1960p 0 1980p -0.3 2085p -0.3 2105p 0 2210p 0 2230p -0.3 2335p -0.3 2355p 0 2460p 0 2480p -0.3 2710p -0.3 2730p 0 3085p 0 3105p -0.3)
vd0n d0n_s vcc pwl(0p -0.3 460p -0.3 480p 0 585p 0 605p -0.3 710p -0.3 730p 0 960p 0 980p -0.3 1085p -0.3 1105p 0 1210p 0 1230p -0.3 1335p -0.3 1355p 0 1835p 0 1855p -0.3 1960p -0.3 1980p 0 2085p 0 2105p -0.3 2210p -0.3 2230p 0 2335p 0 2355p -0.3 2460p -0.3 2480p 0 2710p 0 2730p -0.3 3085p -0.3 3105p 0)
rd0p d0p_s d0p 130
rd0n d0n_s d0n 130
ve0p e0p_s vcc pwl(0p -0.3 866.25p -0.3 886.25p 0 991.25p 0 1011.25p -0.3 1491.25p -0.3 1511.25p 0 1616.25p 0 1636.25p -0.3 1866.25p -0.3 1886.25p 0 1991.25p 0 2011.25p -0.3 2116.25p -0.3 2136.25p 0 2241.25p 0 2261.25p -0.3 2366.25p -0.3 2386.25p 0 2491.25p 0 2511.25p -0.3 2741.25p -0.3 2761.25p 0 3116.25p 0 3136.25p -0.3)
ve0n e0n_s vcc pwl(0p 0 866.25p 0 886.25p -0.3 991.25p -0.3 1011.25p 0 1491.25p 0 1511.25p -0.3 1616.25p -0.3 1636.25p 0 1866.25p 0 1886.25p -0.3 1991.25p -0.3 2011.25p 0 2116.25p 0 2136.25p -0.3 2241.25p -0.3 2261.25p 0 2366.25p 0 2386.25p -0.3 2491.25p -0.3 2511.25p 0 2741.25p 0 2761.25p -0.3 3116.25p -0.3 3136.25p 0)
re0p e0p_s e0p 130
re0n e0n_s e0n 130
vd1p d1p_s vcc pwl(0p -0.3 897.5p -0.3 917.5p 0 1022.5p 0 1042.5p -0.3 1522.5p -0.3 1542.5p 0 1647.5p 0 1667.5p -0.3 1897.5p -0.3 1917.5p 0 2022.5p 0 2042.5p -0.3 2647.5p -0.3 2667.5p 0 3147.5p 0 3167.5p -0.3)
vd1n d1n_s vcc pwl(0p 0 897.5p 0 917.5p -0.3 1022.5p -0.3 1042.5p 0 1522.5p 0 1542.5p -0.3 1647.5p -0.3 1667.5p 0 1897.5p 0 1917.5p -0.3 2022.5p -0.3 2042.5p 0 2647.5p 0 2667.5p -0.3 3147.5p -0.3 3167.5p 0)
rd1p d1p_s d1p 130
rd1n d1n_s d1n 130
ve1p e1p_s vcc pwl(0p 0 428.75p 0 448.75p -0.3 553.75p -0.3 573.75p 0 678.75p 0 698.75p -0.3 928.75p -0.3 948.75p 0 1053.75p 0 1073.75p -0.3 1178.75p -0.3 1198.75p 0 1303.75p 0 1323.75p -0.3 1928.75p -0.3 1948.75p 0 2053.75p 0 2073.75p -0.3 2678.75p -0.3 2698.75p 0 3178.75p 0 3198.75p -0.3)
ve1n e1n_s vcc pwl(0p -0.3 428.75p -0.3 448.75p 0 553.75p 0 573.75p -0.3 678.75p -0.3 698.75p 0 928.75p 0 948.75p -0.3 1053.75p -0.3 1073.75p 0 1178.75p 0 1198.75p -0.3 1303.75p -0.3 1323.75p 0 1928.75p 0 1948.75p -0.3 2053.75p -0.3 2073.75p 0 2678.75p 0 2698.75p -0.3 3178.75p -0.3 3198.75p 0)
re1p e1p_s e1p 130
re1n e1n_s e1n 130

* clk_i at follower level, rising at 200 ps + k 125 ps
vckcm ckcm 0 {vcc-1.0}
vcki cki_s ckcm pulse(-0.15 0.15 190p 20p 20p 42.5p 125p)
vckib ckib_s ckcm pulse(0.15 -0.15 190p 20p 20p 42.5p 125p)
rcki cki_s cki 50
rckib ckib_s ckib 50

xpd d0p d0n e0p e0n d1p d1n e1p e1n cki ckib upp upn dnp dnn nbias vcc 0 alexander_pd

* the pump with vi held, so its current is the detector's net output
ven en 0 {vdd}
vvi vi 0 1.6
xpump upp upn dnp dnn en vp vi vctl nbias vcc vdd 0 pump

.option reltol=1e-3
.control
tran 0.5p 5n
let updiff = v(upp) - v(upn)
let dndiff = v(dnp) - v(dnn)
let upon = updiff gt 0
let dnon = dndiff gt 0
let ipump = i(vvi)
meas tran up_late avg upon from=0.6n to=1.7n
meas tran dn_late avg dnon from=0.6n to=1.7n
meas tran up_early avg upon from=2.1n to=3.2n
meas tran dn_early avg dnon from=2.1n to=3.2n
meas tran up_none avg upon from=3.8n to=4.9n
meas tran dn_none avg dnon from=3.8n to=4.9n
meas tran i_late avg ipump from=0.6n to=1.7n
meas tran i_early avg ipump from=2.1n to=3.2n
meas tran i_none avg ipump from=3.8n to=4.9n
let late_up_minus_dn = up_late - dn_late
let early_up_minus_dn = up_early - dn_early
let none_up_minus_dn = up_none - dn_none
let late_pump_ua = 1e6*i_late
let early_pump_ua = 1e6*i_early
let none_pump_ua = 1e6*i_none
print late_up_minus_dn early_up_minus_dn none_up_minus_dn late_pump_ua early_pump_ua none_pump_ua
meas tran up_swing pp updiff from=0.6n to=3.2n
let up_swing_mvppd = 1000*up_swing
print up_swing_mvppd
.endc
