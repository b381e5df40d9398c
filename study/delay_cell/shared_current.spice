* Shared-current delay cell: study netlist of vernier_core
* written by study/delay_cell/shared_current.py from shared_core.toml

.subckt vernier_core start stop enable tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_s6 tap_s7 tap_f0 tap_f1 tap_f2 tap_f3 tap_f4 tap_f5 tap_f6 tap_f7 vdda vssa
xbias vbn vbp vcn vdda vssa vdl_bias
xring_s start enable tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_s6 tap_s7 vbn vcn vdda vssa vdl_ring_s
xring_f stop enable tap_f0 tap_f1 tap_f2 tap_f3 tap_f4 tap_f5 tap_f6 tap_f7 vbn vcn vdda vssa vdl_ring_f
.ends

.subckt vdl_bias vbn vbp vcn vdda vssa
XMN1 vbn vbn vssa vssa sg13_lv_nmos w=10u l=10u ng=2 m=1
XMN2 vbp vbn nr vssa sg13_lv_nmos w=40u l=10u ng=8 m=1
XMP3 vbp vbp vdda vdda sg13_lv_pmos w=18u l=8u ng=4 m=1
XMP4 vbn vbp vdda vdda sg13_lv_pmos w=18u l=8u ng=4 m=1
XR1 nr vssa vssa rppd w=0.5u l=19.4u m=1 b=0
XMPU su vssa vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XMNU su vbn vssa vssa sg13_lv_nmos w=3u l=0.3u ng=1 m=1
XMNK vbp su vssa vssa sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMP5 vcn vbp vdda vdda sg13_lv_pmos w=18u l=8u ng=4 m=1
XMNC vcn vcn vssa vssa sg13_lv_nmos w=3u l=10u ng=1 m=1
.ends

.subckt vdl_ring_f launch enable tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vbn vcn vdda vssa
XMNA1 na launch nx vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNA2 nx enable vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 na launch vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPA2 na enable vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNO1 n0i na vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMNO2 n0i tap7 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPO1 n0i tap7 po vdda sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMPO2 po na vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XRB vbn vbnr vssa rppd w=0.5u l=3.6u m=1 b=0
XRC vcn vcnr vssa rppd w=0.5u l=19.4u m=1 b=0
XMCC vssa vcnr vssa vssa sg13_lv_nmos w=10u l=12u ng=1 m=1
XMNS ns vbnr vssa vssa sg13_lv_nmos w=143.66u l=10u ng=16 m=1
XMNK tn vcnr ns vssa sg13_lv_nmos w=16u l=0.5u ng=2 m=1
XMND vdda na tn vssa sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMNDD db db vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XMBL db vbnr vssa vssa sg13_lv_nmos w=20u l=10u ng=2 m=1
XMCD vssa db vssa vssa sg13_lv_nmos w=20u l=12u ng=2 m=1
xc0 n0i tap0 tn db enable vdda vssa vdl_cell
xc1 tap0 tap1 tn db enable vdda vssa vdl_cell
xc2 tap1 tap2 tn db enable vdda vssa vdl_cell
xc3 tap2 tap3 tn db enable vdda vssa vdl_cell
xc4 tap3 tap4 tn db enable vdda vssa vdl_cell
xc5 tap4 tap5 tn db enable vdda vssa vdl_cell
xc6 tap5 tap6 tn db enable vdda vssa vdl_cell
xc7 tap6 tap7 tn db enable vdda vssa vdl_cell
.ends

.subckt vdl_ring_s launch enable tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vbn vcn vdda vssa
XMNA1 na launch nx vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNA2 nx enable vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 na launch vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPA2 na enable vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNO1 n0i na vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMNO2 n0i tap7 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPO1 n0i tap7 po vdda sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMPO2 po na vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XRB vbn vbnr vssa rppd w=0.5u l=3.6u m=1 b=0
XRC vcn vcnr vssa rppd w=0.5u l=19.4u m=1 b=0
XMCC vssa vcnr vssa vssa sg13_lv_nmos w=10u l=12u ng=1 m=1
XMNS ns vbnr vssa vssa sg13_lv_nmos w=140u l=10u ng=16 m=1
XMNK tn vcnr ns vssa sg13_lv_nmos w=16u l=0.5u ng=2 m=1
XMND vdda na tn vssa sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMNDD db db vdda vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XMBL db vbnr vssa vssa sg13_lv_nmos w=20u l=10u ng=2 m=1
XMCD vssa db vssa vssa sg13_lv_nmos w=20u l=12u ng=2 m=1
xc0 n0i tap0 tn db enable vdda vssa vdl_cell
xc1 tap0 tap1 tn db enable vdda vssa vdl_cell
xc2 tap1 tap2 tn db enable vdda vssa vdl_cell
xc3 tap2 tap3 tn db enable vdda vssa vdl_cell
xc4 tap3 tap4 tn db enable vdda vssa vdl_cell
xc5 tap4 tap5 tn db enable vdda vssa vdl_cell
xc6 tap5 tap6 tn db enable vdda vssa vdl_cell
xc7 tap6 tap7 tn db enable vdda vssa vdl_cell
.ends

.subckt vdl_cell in tap tn db enable vdda vssa
XMNX1 ax in tapc vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPX1 ax inb tapc vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNX2 ax inb tapd vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPX2 ax in tapd vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNC1 tapc tap vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPC1 tapc tap vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNC2 tapd tapc vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPC2 tapd tapc vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNA1 axb ax vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 axb ax vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNA2 act axb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPA2 act axb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMNV inb in vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPV inb in vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNI2 sn dnb a vssa sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMNI1 a act tn vssa sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMNBR a dn2 db vssa sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMPP sn ax vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPR dn sn vdda vdda sg13_lv_pmos w=40u l=0.4u ng=4 m=1
XMNZ dn axb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCS vssa sn vssa vssa sg13_lv_nmos w=10u l=7.83u ng=1 m=1
XMND dnb dn vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPD dnb dn vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNE dn2 dnb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPE2 dn2 dnb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNL1 tapb in l1 vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMNL2 l1 dn2 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPL1 tapb in l2 vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMPL2 l2 dnb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNK1 tapb tap k1 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNK2 k1 dnb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPK1 tapb tap k2 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPK2 k2 dn2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPE tapb enable vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNB tap tapb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPB tap tapb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
