* fd_tran: event counts and sign at +-100 MHz on 1010 and 1100 data, silence at lock +-0.2 UI
.option reltol=1e-3

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vctl vctl 0 1.6
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* ring phases and data at collector level through 100 ohm, each output loaded by a copy of the pump input follower
* p100m_1010
vp100m_1010_0p p100m_1010_s0p 0 pulse({vcc-0.3} {vcc} 100.0000p 20.0000p 20.0000p 41.7284p 123.4568p)
vp100m_1010_0n p100m_1010_s0n 0 pulse({vcc} {vcc-0.3} 100.0000p 20.0000p 20.0000p 41.7284p 123.4568p)
rp100m_1010_0p p100m_1010_s0p p100m_1010_p0p 100
rp100m_1010_0n p100m_1010_s0n p100m_1010_p0n 100
vp100m_1010_1p p100m_1010_s1p 0 pulse({vcc-0.3} {vcc} 115.4321p 20.0000p 20.0000p 41.7284p 123.4568p)
vp100m_1010_1n p100m_1010_s1n 0 pulse({vcc} {vcc-0.3} 115.4321p 20.0000p 20.0000p 41.7284p 123.4568p)
rp100m_1010_1p p100m_1010_s1p p100m_1010_p1p 100
rp100m_1010_1n p100m_1010_s1n p100m_1010_p1n 100
vp100m_1010_2p p100m_1010_s2p 0 pulse({vcc-0.3} {vcc} 130.8642p 20.0000p 20.0000p 41.7284p 123.4568p)
vp100m_1010_2n p100m_1010_s2n 0 pulse({vcc} {vcc-0.3} 130.8642p 20.0000p 20.0000p 41.7284p 123.4568p)
rp100m_1010_2p p100m_1010_s2p p100m_1010_p2p 100
rp100m_1010_2n p100m_1010_s2n p100m_1010_p2n 100
vp100m_1010_3p p100m_1010_s3p 0 pulse({vcc-0.3} {vcc} 146.2963p 20.0000p 20.0000p 41.7284p 123.4568p)
vp100m_1010_3n p100m_1010_s3n 0 pulse({vcc} {vcc-0.3} 146.2963p 20.0000p 20.0000p 41.7284p 123.4568p)
rp100m_1010_3p p100m_1010_s3p p100m_1010_p3p 100
rp100m_1010_3n p100m_1010_s3n p100m_1010_p3n 100
vp100m_1010_dp p100m_1010_sdp 0 pulse({vcc-0.3} {vcc} 380.8642p 20.0000p 20.0000p 42.5000p 125.0000p)
vp100m_1010_dn p100m_1010_sdn 0 pulse({vcc} {vcc-0.3} 380.8642p 20.0000p 20.0000p 42.5000p 125.0000p)
rp100m_1010_dp p100m_1010_sdp p100m_1010_dp 100
rp100m_1010_dn p100m_1010_sdn p100m_1010_dn 100
xp100m_1010 p100m_1010_p0p p100m_1010_p0n p100m_1010_p1p p100m_1010_p1n p100m_1010_p2p p100m_1010_p2n p100m_1010_p3p p100m_1010_p3n p100m_1010_dp p100m_1010_dn p100m_1010_upp p100m_1010_upn p100m_1010_dnp p100m_1010_dnn nbias vcc 0 fd
xqp100m_1010_upp vcc p100m_1010_upp p100m_1010_upp_e 0 npn13G2 Nx=1
xrp100m_1010_upp p100m_1010_upp_e p100m_1010_upp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmp100m_1010_upp p100m_1010_upp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqp100m_1010_upn vcc p100m_1010_upn p100m_1010_upn_e 0 npn13G2 Nx=1
xrp100m_1010_upn p100m_1010_upn_e p100m_1010_upn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmp100m_1010_upn p100m_1010_upn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqp100m_1010_dnp vcc p100m_1010_dnp p100m_1010_dnp_e 0 npn13G2 Nx=1
xrp100m_1010_dnp p100m_1010_dnp_e p100m_1010_dnp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmp100m_1010_dnp p100m_1010_dnp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqp100m_1010_dnn vcc p100m_1010_dnn p100m_1010_dnn_e 0 npn13G2 Nx=1
xrp100m_1010_dnn p100m_1010_dnn_e p100m_1010_dnn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmp100m_1010_dnn p100m_1010_dnn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
* p100m_1100
vp100m_1100_0p p100m_1100_s0p 0 pulse({vcc-0.3} {vcc} 100.0000p 20.0000p 20.0000p 41.7284p 123.4568p)
vp100m_1100_0n p100m_1100_s0n 0 pulse({vcc} {vcc-0.3} 100.0000p 20.0000p 20.0000p 41.7284p 123.4568p)
rp100m_1100_0p p100m_1100_s0p p100m_1100_p0p 100
rp100m_1100_0n p100m_1100_s0n p100m_1100_p0n 100
vp100m_1100_1p p100m_1100_s1p 0 pulse({vcc-0.3} {vcc} 115.4321p 20.0000p 20.0000p 41.7284p 123.4568p)
vp100m_1100_1n p100m_1100_s1n 0 pulse({vcc} {vcc-0.3} 115.4321p 20.0000p 20.0000p 41.7284p 123.4568p)
rp100m_1100_1p p100m_1100_s1p p100m_1100_p1p 100
rp100m_1100_1n p100m_1100_s1n p100m_1100_p1n 100
vp100m_1100_2p p100m_1100_s2p 0 pulse({vcc-0.3} {vcc} 130.8642p 20.0000p 20.0000p 41.7284p 123.4568p)
vp100m_1100_2n p100m_1100_s2n 0 pulse({vcc} {vcc-0.3} 130.8642p 20.0000p 20.0000p 41.7284p 123.4568p)
rp100m_1100_2p p100m_1100_s2p p100m_1100_p2p 100
rp100m_1100_2n p100m_1100_s2n p100m_1100_p2n 100
vp100m_1100_3p p100m_1100_s3p 0 pulse({vcc-0.3} {vcc} 146.2963p 20.0000p 20.0000p 41.7284p 123.4568p)
vp100m_1100_3n p100m_1100_s3n 0 pulse({vcc} {vcc-0.3} 146.2963p 20.0000p 20.0000p 41.7284p 123.4568p)
rp100m_1100_3p p100m_1100_s3p p100m_1100_p3p 100
rp100m_1100_3n p100m_1100_s3n p100m_1100_p3n 100
vp100m_1100_dp p100m_1100_sdp 0 pulse({vcc-0.3} {vcc} 380.8642p 20.0000p 20.0000p 105.0000p 250.0000p)
vp100m_1100_dn p100m_1100_sdn 0 pulse({vcc} {vcc-0.3} 380.8642p 20.0000p 20.0000p 105.0000p 250.0000p)
rp100m_1100_dp p100m_1100_sdp p100m_1100_dp 100
rp100m_1100_dn p100m_1100_sdn p100m_1100_dn 100
xp100m_1100 p100m_1100_p0p p100m_1100_p0n p100m_1100_p1p p100m_1100_p1n p100m_1100_p2p p100m_1100_p2n p100m_1100_p3p p100m_1100_p3n p100m_1100_dp p100m_1100_dn p100m_1100_upp p100m_1100_upn p100m_1100_dnp p100m_1100_dnn nbias vcc 0 fd
xqp100m_1100_upp vcc p100m_1100_upp p100m_1100_upp_e 0 npn13G2 Nx=1
xrp100m_1100_upp p100m_1100_upp_e p100m_1100_upp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmp100m_1100_upp p100m_1100_upp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqp100m_1100_upn vcc p100m_1100_upn p100m_1100_upn_e 0 npn13G2 Nx=1
xrp100m_1100_upn p100m_1100_upn_e p100m_1100_upn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmp100m_1100_upn p100m_1100_upn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqp100m_1100_dnp vcc p100m_1100_dnp p100m_1100_dnp_e 0 npn13G2 Nx=1
xrp100m_1100_dnp p100m_1100_dnp_e p100m_1100_dnp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmp100m_1100_dnp p100m_1100_dnp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqp100m_1100_dnn vcc p100m_1100_dnn p100m_1100_dnn_e 0 npn13G2 Nx=1
xrp100m_1100_dnn p100m_1100_dnn_e p100m_1100_dnn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmp100m_1100_dnn p100m_1100_dnn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
* m100m_1010
vm100m_1010_0p m100m_1010_s0p 0 pulse({vcc-0.3} {vcc} 100.0000p 20.0000p 20.0000p 43.2911p 126.5823p)
vm100m_1010_0n m100m_1010_s0n 0 pulse({vcc} {vcc-0.3} 100.0000p 20.0000p 20.0000p 43.2911p 126.5823p)
rm100m_1010_0p m100m_1010_s0p m100m_1010_p0p 100
rm100m_1010_0n m100m_1010_s0n m100m_1010_p0n 100
vm100m_1010_1p m100m_1010_s1p 0 pulse({vcc-0.3} {vcc} 115.8228p 20.0000p 20.0000p 43.2911p 126.5823p)
vm100m_1010_1n m100m_1010_s1n 0 pulse({vcc} {vcc-0.3} 115.8228p 20.0000p 20.0000p 43.2911p 126.5823p)
rm100m_1010_1p m100m_1010_s1p m100m_1010_p1p 100
rm100m_1010_1n m100m_1010_s1n m100m_1010_p1n 100
vm100m_1010_2p m100m_1010_s2p 0 pulse({vcc-0.3} {vcc} 131.6456p 20.0000p 20.0000p 43.2911p 126.5823p)
vm100m_1010_2n m100m_1010_s2n 0 pulse({vcc} {vcc-0.3} 131.6456p 20.0000p 20.0000p 43.2911p 126.5823p)
rm100m_1010_2p m100m_1010_s2p m100m_1010_p2p 100
rm100m_1010_2n m100m_1010_s2n m100m_1010_p2n 100
vm100m_1010_3p m100m_1010_s3p 0 pulse({vcc-0.3} {vcc} 147.4684p 20.0000p 20.0000p 43.2911p 126.5823p)
vm100m_1010_3n m100m_1010_s3n 0 pulse({vcc} {vcc-0.3} 147.4684p 20.0000p 20.0000p 43.2911p 126.5823p)
rm100m_1010_3p m100m_1010_s3p m100m_1010_p3p 100
rm100m_1010_3n m100m_1010_s3n m100m_1010_p3n 100
vm100m_1010_dp m100m_1010_sdp 0 pulse({vcc-0.3} {vcc} 381.6456p 20.0000p 20.0000p 42.5000p 125.0000p)
vm100m_1010_dn m100m_1010_sdn 0 pulse({vcc} {vcc-0.3} 381.6456p 20.0000p 20.0000p 42.5000p 125.0000p)
rm100m_1010_dp m100m_1010_sdp m100m_1010_dp 100
rm100m_1010_dn m100m_1010_sdn m100m_1010_dn 100
xm100m_1010 m100m_1010_p0p m100m_1010_p0n m100m_1010_p1p m100m_1010_p1n m100m_1010_p2p m100m_1010_p2n m100m_1010_p3p m100m_1010_p3n m100m_1010_dp m100m_1010_dn m100m_1010_upp m100m_1010_upn m100m_1010_dnp m100m_1010_dnn nbias vcc 0 fd
xqm100m_1010_upp vcc m100m_1010_upp m100m_1010_upp_e 0 npn13G2 Nx=1
xrm100m_1010_upp m100m_1010_upp_e m100m_1010_upp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmm100m_1010_upp m100m_1010_upp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqm100m_1010_upn vcc m100m_1010_upn m100m_1010_upn_e 0 npn13G2 Nx=1
xrm100m_1010_upn m100m_1010_upn_e m100m_1010_upn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmm100m_1010_upn m100m_1010_upn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqm100m_1010_dnp vcc m100m_1010_dnp m100m_1010_dnp_e 0 npn13G2 Nx=1
xrm100m_1010_dnp m100m_1010_dnp_e m100m_1010_dnp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmm100m_1010_dnp m100m_1010_dnp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqm100m_1010_dnn vcc m100m_1010_dnn m100m_1010_dnn_e 0 npn13G2 Nx=1
xrm100m_1010_dnn m100m_1010_dnn_e m100m_1010_dnn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmm100m_1010_dnn m100m_1010_dnn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
* m100m_1100
vm100m_1100_0p m100m_1100_s0p 0 pulse({vcc-0.3} {vcc} 100.0000p 20.0000p 20.0000p 43.2911p 126.5823p)
vm100m_1100_0n m100m_1100_s0n 0 pulse({vcc} {vcc-0.3} 100.0000p 20.0000p 20.0000p 43.2911p 126.5823p)
rm100m_1100_0p m100m_1100_s0p m100m_1100_p0p 100
rm100m_1100_0n m100m_1100_s0n m100m_1100_p0n 100
vm100m_1100_1p m100m_1100_s1p 0 pulse({vcc-0.3} {vcc} 115.8228p 20.0000p 20.0000p 43.2911p 126.5823p)
vm100m_1100_1n m100m_1100_s1n 0 pulse({vcc} {vcc-0.3} 115.8228p 20.0000p 20.0000p 43.2911p 126.5823p)
rm100m_1100_1p m100m_1100_s1p m100m_1100_p1p 100
rm100m_1100_1n m100m_1100_s1n m100m_1100_p1n 100
vm100m_1100_2p m100m_1100_s2p 0 pulse({vcc-0.3} {vcc} 131.6456p 20.0000p 20.0000p 43.2911p 126.5823p)
vm100m_1100_2n m100m_1100_s2n 0 pulse({vcc} {vcc-0.3} 131.6456p 20.0000p 20.0000p 43.2911p 126.5823p)
rm100m_1100_2p m100m_1100_s2p m100m_1100_p2p 100
rm100m_1100_2n m100m_1100_s2n m100m_1100_p2n 100
vm100m_1100_3p m100m_1100_s3p 0 pulse({vcc-0.3} {vcc} 147.4684p 20.0000p 20.0000p 43.2911p 126.5823p)
vm100m_1100_3n m100m_1100_s3n 0 pulse({vcc} {vcc-0.3} 147.4684p 20.0000p 20.0000p 43.2911p 126.5823p)
rm100m_1100_3p m100m_1100_s3p m100m_1100_p3p 100
rm100m_1100_3n m100m_1100_s3n m100m_1100_p3n 100
vm100m_1100_dp m100m_1100_sdp 0 pulse({vcc-0.3} {vcc} 381.6456p 20.0000p 20.0000p 105.0000p 250.0000p)
vm100m_1100_dn m100m_1100_sdn 0 pulse({vcc} {vcc-0.3} 381.6456p 20.0000p 20.0000p 105.0000p 250.0000p)
rm100m_1100_dp m100m_1100_sdp m100m_1100_dp 100
rm100m_1100_dn m100m_1100_sdn m100m_1100_dn 100
xm100m_1100 m100m_1100_p0p m100m_1100_p0n m100m_1100_p1p m100m_1100_p1n m100m_1100_p2p m100m_1100_p2n m100m_1100_p3p m100m_1100_p3n m100m_1100_dp m100m_1100_dn m100m_1100_upp m100m_1100_upn m100m_1100_dnp m100m_1100_dnn nbias vcc 0 fd
xqm100m_1100_upp vcc m100m_1100_upp m100m_1100_upp_e 0 npn13G2 Nx=1
xrm100m_1100_upp m100m_1100_upp_e m100m_1100_upp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmm100m_1100_upp m100m_1100_upp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqm100m_1100_upn vcc m100m_1100_upn m100m_1100_upn_e 0 npn13G2 Nx=1
xrm100m_1100_upn m100m_1100_upn_e m100m_1100_upn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmm100m_1100_upn m100m_1100_upn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqm100m_1100_dnp vcc m100m_1100_dnp m100m_1100_dnp_e 0 npn13G2 Nx=1
xrm100m_1100_dnp m100m_1100_dnp_e m100m_1100_dnp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmm100m_1100_dnp m100m_1100_dnp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqm100m_1100_dnn vcc m100m_1100_dnn m100m_1100_dnn_e 0 npn13G2 Nx=1
xrm100m_1100_dnn m100m_1100_dnn_e m100m_1100_dnn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmm100m_1100_dnn m100m_1100_dnn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
* lock_m02
vlock_m02_0p lock_m02_s0p 0 pulse({vcc-0.3} {vcc} 100.0000p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_m02_0n lock_m02_s0n 0 pulse({vcc} {vcc-0.3} 100.0000p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_m02_0p lock_m02_s0p lock_m02_p0p 100
rlock_m02_0n lock_m02_s0n lock_m02_p0n 100
vlock_m02_1p lock_m02_s1p 0 pulse({vcc-0.3} {vcc} 115.6250p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_m02_1n lock_m02_s1n 0 pulse({vcc} {vcc-0.3} 115.6250p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_m02_1p lock_m02_s1p lock_m02_p1p 100
rlock_m02_1n lock_m02_s1n lock_m02_p1n 100
vlock_m02_2p lock_m02_s2p 0 pulse({vcc-0.3} {vcc} 131.2500p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_m02_2n lock_m02_s2n 0 pulse({vcc} {vcc-0.3} 131.2500p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_m02_2p lock_m02_s2p lock_m02_p2p 100
rlock_m02_2n lock_m02_s2n lock_m02_p2n 100
vlock_m02_3p lock_m02_s3p 0 pulse({vcc-0.3} {vcc} 146.8750p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_m02_3n lock_m02_s3n 0 pulse({vcc} {vcc-0.3} 146.8750p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_m02_3p lock_m02_s3p lock_m02_p3p 100
rlock_m02_3n lock_m02_s3n lock_m02_p3n 100
vlock_m02_dp lock_m02_sdp 0 pulse({vcc-0.3} {vcc} 368.7500p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_m02_dn lock_m02_sdn 0 pulse({vcc} {vcc-0.3} 368.7500p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_m02_dp lock_m02_sdp lock_m02_dp 100
rlock_m02_dn lock_m02_sdn lock_m02_dn 100
xlock_m02 lock_m02_p0p lock_m02_p0n lock_m02_p1p lock_m02_p1n lock_m02_p2p lock_m02_p2n lock_m02_p3p lock_m02_p3n lock_m02_dp lock_m02_dn lock_m02_upp lock_m02_upn lock_m02_dnp lock_m02_dnn nbias vcc 0 fd
xqlock_m02_upp vcc lock_m02_upp lock_m02_upp_e 0 npn13G2 Nx=1
xrlock_m02_upp lock_m02_upp_e lock_m02_upp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlock_m02_upp lock_m02_upp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqlock_m02_upn vcc lock_m02_upn lock_m02_upn_e 0 npn13G2 Nx=1
xrlock_m02_upn lock_m02_upn_e lock_m02_upn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlock_m02_upn lock_m02_upn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqlock_m02_dnp vcc lock_m02_dnp lock_m02_dnp_e 0 npn13G2 Nx=1
xrlock_m02_dnp lock_m02_dnp_e lock_m02_dnp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlock_m02_dnp lock_m02_dnp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqlock_m02_dnn vcc lock_m02_dnn lock_m02_dnn_e 0 npn13G2 Nx=1
xrlock_m02_dnn lock_m02_dnn_e lock_m02_dnn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlock_m02_dnn lock_m02_dnn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
* lock_p02
vlock_p02_0p lock_p02_s0p 0 pulse({vcc-0.3} {vcc} 100.0000p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_p02_0n lock_p02_s0n 0 pulse({vcc} {vcc-0.3} 100.0000p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_p02_0p lock_p02_s0p lock_p02_p0p 100
rlock_p02_0n lock_p02_s0n lock_p02_p0n 100
vlock_p02_1p lock_p02_s1p 0 pulse({vcc-0.3} {vcc} 115.6250p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_p02_1n lock_p02_s1n 0 pulse({vcc} {vcc-0.3} 115.6250p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_p02_1p lock_p02_s1p lock_p02_p1p 100
rlock_p02_1n lock_p02_s1n lock_p02_p1n 100
vlock_p02_2p lock_p02_s2p 0 pulse({vcc-0.3} {vcc} 131.2500p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_p02_2n lock_p02_s2n 0 pulse({vcc} {vcc-0.3} 131.2500p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_p02_2p lock_p02_s2p lock_p02_p2p 100
rlock_p02_2n lock_p02_s2n lock_p02_p2n 100
vlock_p02_3p lock_p02_s3p 0 pulse({vcc-0.3} {vcc} 146.8750p 20.0000p 20.0000p 42.5000p 125.0000p)
vlock_p02_3n lock_p02_s3n 0 pulse({vcc} {vcc-0.3} 146.8750p 20.0000p 20.0000p 42.5000p 125.0000p)
rlock_p02_3p lock_p02_s3p lock_p02_p3p 100
rlock_p02_3n lock_p02_s3n lock_p02_p3n 100
vlock_p02_dp lock_p02_sdp 0 pulse({vcc-0.3} {vcc} 393.7500p 20.0000p 20.0000p 105.0000p 250.0000p)
vlock_p02_dn lock_p02_sdn 0 pulse({vcc} {vcc-0.3} 393.7500p 20.0000p 20.0000p 105.0000p 250.0000p)
rlock_p02_dp lock_p02_sdp lock_p02_dp 100
rlock_p02_dn lock_p02_sdn lock_p02_dn 100
xlock_p02 lock_p02_p0p lock_p02_p0n lock_p02_p1p lock_p02_p1n lock_p02_p2p lock_p02_p2n lock_p02_p3p lock_p02_p3n lock_p02_dp lock_p02_dn lock_p02_upp lock_p02_upn lock_p02_dnp lock_p02_dnn nbias vcc 0 fd
xqlock_p02_upp vcc lock_p02_upp lock_p02_upp_e 0 npn13G2 Nx=1
xrlock_p02_upp lock_p02_upp_e lock_p02_upp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlock_p02_upp lock_p02_upp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqlock_p02_upn vcc lock_p02_upn lock_p02_upn_e 0 npn13G2 Nx=1
xrlock_p02_upn lock_p02_upn_e lock_p02_upn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlock_p02_upn lock_p02_upn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqlock_p02_dnp vcc lock_p02_dnp lock_p02_dnp_e 0 npn13G2 Nx=1
xrlock_p02_dnp lock_p02_dnp_e lock_p02_dnp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlock_p02_dnp lock_p02_dnp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqlock_p02_dnn vcc lock_p02_dnn lock_p02_dnn_e 0 npn13G2 Nx=1
xrlock_p02_dnn lock_p02_dnn_e lock_p02_dnn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlock_p02_dnn lock_p02_dnn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

.control
tran 0.5p 20n 0 2p

* pulses counted where up or dn rises through half its swing, after 2 ns of start-up
let keep = time gt 2n
let n = length(time)
let window = keep[1,n-1]
let u = (v(p100m_1010_upp) - v(p100m_1010_upn)) gt 0.15
let d = (v(p100m_1010_dnp) - v(p100m_1010_dnn)) gt 0.15
let ru = ((u[1,n-1] - u[0,n-2]) gt 0.5) * window
let rd = ((d[1,n-1] - d[0,n-2]) gt 0.5) * window
let up_p100m_1010 = mean(ru) * length(ru)
let dn_p100m_1010 = mean(rd) * length(rd)
let net_p100m_1010 = up_p100m_1010 - dn_p100m_1010
print up_p100m_1010 dn_p100m_1010 net_p100m_1010
let u = (v(p100m_1100_upp) - v(p100m_1100_upn)) gt 0.15
let d = (v(p100m_1100_dnp) - v(p100m_1100_dnn)) gt 0.15
let ru = ((u[1,n-1] - u[0,n-2]) gt 0.5) * window
let rd = ((d[1,n-1] - d[0,n-2]) gt 0.5) * window
let up_p100m_1100 = mean(ru) * length(ru)
let dn_p100m_1100 = mean(rd) * length(rd)
let net_p100m_1100 = up_p100m_1100 - dn_p100m_1100
print up_p100m_1100 dn_p100m_1100 net_p100m_1100
let u = (v(m100m_1010_upp) - v(m100m_1010_upn)) gt 0.15
let d = (v(m100m_1010_dnp) - v(m100m_1010_dnn)) gt 0.15
let ru = ((u[1,n-1] - u[0,n-2]) gt 0.5) * window
let rd = ((d[1,n-1] - d[0,n-2]) gt 0.5) * window
let up_m100m_1010 = mean(ru) * length(ru)
let dn_m100m_1010 = mean(rd) * length(rd)
let net_m100m_1010 = up_m100m_1010 - dn_m100m_1010
print up_m100m_1010 dn_m100m_1010 net_m100m_1010
let u = (v(m100m_1100_upp) - v(m100m_1100_upn)) gt 0.15
let d = (v(m100m_1100_dnp) - v(m100m_1100_dnn)) gt 0.15
let ru = ((u[1,n-1] - u[0,n-2]) gt 0.5) * window
let rd = ((d[1,n-1] - d[0,n-2]) gt 0.5) * window
let up_m100m_1100 = mean(ru) * length(ru)
let dn_m100m_1100 = mean(rd) * length(rd)
let net_m100m_1100 = up_m100m_1100 - dn_m100m_1100
print up_m100m_1100 dn_m100m_1100 net_m100m_1100
let u = (v(lock_m02_upp) - v(lock_m02_upn)) gt 0.15
let d = (v(lock_m02_dnp) - v(lock_m02_dnn)) gt 0.15
let ru = ((u[1,n-1] - u[0,n-2]) gt 0.5) * window
let rd = ((d[1,n-1] - d[0,n-2]) gt 0.5) * window
let up_lock_m02 = mean(ru) * length(ru)
let dn_lock_m02 = mean(rd) * length(rd)
let net_lock_m02 = up_lock_m02 - dn_lock_m02
print up_lock_m02 dn_lock_m02 net_lock_m02
let u = (v(lock_p02_upp) - v(lock_p02_upn)) gt 0.15
let d = (v(lock_p02_dnp) - v(lock_p02_dnn)) gt 0.15
let ru = ((u[1,n-1] - u[0,n-2]) gt 0.5) * window
let rd = ((d[1,n-1] - d[0,n-2]) gt 0.5) * window
let up_lock_p02 = mean(ru) * length(ru)
let dn_lock_p02 = mean(rd) * length(rd)
let net_lock_p02 = up_lock_p02 - dn_lock_p02
print up_lock_p02 dn_lock_p02 net_lock_p02

* data edge against the p2 crossing at the pins, lock cases
meas tran tp2 when v(lock_m02_p2p)=v(lock_m02_p2n) rise=40
meas tran tdata when v(lock_m02_dp)=v(lock_m02_dn) cross=1 from=$&tp2
let lag = (tdata - tp2) / 62.5p
let offset_ui_lock_m02 = lag - floor(lag + 0.5)
print offset_ui_lock_m02
meas tran tp2 when v(lock_p02_p2p)=v(lock_p02_p2n) rise=40
meas tran tdata when v(lock_p02_dp)=v(lock_p02_dn) cross=1 from=$&tp2
let lag = (tdata - tp2) / 62.5p
let offset_ui_lock_p02 = lag - floor(lag + 0.5)
print offset_ui_lock_p02
meas tran i_vcc avg i(vcc) from=2n to=20n
let fd_vcc_ma = -1e3 * i_vcc / 6 - 0.4
print fd_vcc_ma
.endc
