* rx_input: pad capacitance per side at 8 GHz and termination
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bare input, as the pad and ESD row is specified
xbare padp padn vterm vcc 0 rx_input
ibarep 0 padp dc 0 ac 1
ibaren 0 padn dc 0 ac 0

* input with the ctle and its data-bus loads attached
xfull fpadp fpadn fvterm vcc 0 rx_input
ifullp 0 fpadp dc 0 ac 1
xctle fpadp fpadn outp outn nbias vcc 0 ctle
xbias nbias vctl vcc vdd 0 bias

* data-bus loads: four samplers, fd and monitor latch as npn pairs on a clock transistor
vlck lck 0 {vcc-1.0}
xlda1 lcp1 outp lse1 0 npn13G2 Nx=2
xldb1 lcn1 outn lse1 0 npn13G2 Nx=2
xldc1 lse1 lck lst1 0 npn13G2 Nx=2
xldt1 lst1 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda1 vcc lcp1 100
rldb1 vcc lcn1 100
cwa1 outp 0 10f
cwb1 outn 0 10f
xlda2 lcp2 outp lse2 0 npn13G2 Nx=2
xldb2 lcn2 outn lse2 0 npn13G2 Nx=2
xldc2 lse2 lck lst2 0 npn13G2 Nx=2
xldt2 lst2 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda2 vcc lcp2 100
rldb2 vcc lcn2 100
cwa2 outp 0 10f
cwb2 outn 0 10f
xlda3 lcp3 outp lse3 0 npn13G2 Nx=2
xldb3 lcn3 outn lse3 0 npn13G2 Nx=2
xldc3 lse3 lck lst3 0 npn13G2 Nx=2
xldt3 lst3 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda3 vcc lcp3 100
rldb3 vcc lcn3 100
cwa3 outp 0 10f
cwb3 outn 0 10f
xlda4 lcp4 outp lse4 0 npn13G2 Nx=2
xldb4 lcn4 outn lse4 0 npn13G2 Nx=2
xldc4 lse4 lck lst4 0 npn13G2 Nx=2
xldt4 lst4 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda4 vcc lcp4 100
rldb4 vcc lcn4 100
cwa4 outp 0 10f
cwb4 outn 0 10f
xlda5 lcp5 outp lse5 0 npn13G2 Nx=2
xldb5 lcn5 outn lse5 0 npn13G2 Nx=2
xldc5 lse5 lck lst5 0 npn13G2 Nx=2
xldt5 lst5 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda5 vcc lcp5 100
rldb5 vcc lcn5 100
cwa5 outp 0 10f
cwb5 outn 0 10f
xlda6 lcp6 outp lse6 0 npn13G2 Nx=2
xldb6 lcn6 outn lse6 0 npn13G2 Nx=2
xldc6 lse6 lck lst6 0 npn13G2 Nx=2
xldt6 lst6 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda6 vcc lcp6 100
rldb6 vcc lcn6 100
cwa6 outp 0 10f
cwb6 outn 0 10f

* dc differential resistance
xres rpadp rpadn rvterm vcc 0 rx_input
itestp 0 rpadp dc 1m
itestn rpadn 0 dc 1m

.control
op
let r_diff_ohm = (v(rpadp) - v(rpadn)) / 1m
let vterm_v = v(vterm)
let vterm_loaded_v = v(fvterm)
let input_dc_offset_mv = 1e3 * (v(fpadp) - v(fvterm))
print r_diff_ohm vterm_v vterm_loaded_v input_dc_offset_mv
ac lin 1 8e9 8e9
let input_cap_ff = 1e15 * imag(1 / v(padp)) / (2 * pi * 8e9)
let input_cap_ctle_ff = 1e15 * imag(1 / v(fpadp)) / (2 * pi * 8e9)
print input_cap_ff input_cap_ctle_ff
alter ibarep ac = 0
alter ibaren ac = 1
ac lin 1 8e9 8e9
let input_cap_n_ff = 1e15 * imag(1 / v(padn)) / (2 * pi * 8e9)
print input_cap_n_ff
.endc
