* Steered delay cell with make-before-break handover: study netlist of vernier_core
.subckt vernier_core start stop enable tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_s6 tap_s7 tap_f0 tap_f1 tap_f2 tap_f3 tap_f4 tap_f5 tap_f6 tap_f7 vdda vssa
xbias vbn vbp vdda vssa vdl_bias
xring_s start enable tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_s6 tap_s7 vbn vbp vdda vssa vdl_ring_s
xring_f stop enable tap_f0 tap_f1 tap_f2 tap_f3 tap_f4 tap_f5 tap_f6 tap_f7 vbn vbp vdda vssa vdl_ring_f
.ends

.subckt vdl_bias vbn vbp vdda vssa
* beta multiplier
XMN1 vbn vbn vssa vssa sg13_lv_nmos w=10u l=10u ng=2 m=1
XMN2 vbp vbn nr vssa sg13_lv_nmos w=40u l=10u ng=8 m=1
XMP3 vbp vbp vdda vdda sg13_lv_pmos w=18u l=8u ng=4 m=1
XMP4 vbn vbp vdda vdda sg13_lv_pmos w=18u l=8u ng=4 m=1
XR1 nr vssa vssa rppd w=0.5u l=19.4u m=1 b=0
* start-up
XMPU su vssa vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XMNU su vbn vssa vssa sg13_lv_nmos w=3u l=0.3u ng=1 m=1
XMNK vbp su vssa vssa sg13_lv_nmos w=2u l=0.3u ng=1 m=1
.ends

.subckt vdl_ring_s launch enable tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vbn vbp vdda vssa
XMNA1 na launch nx vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNA2 nx enable vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 na launch vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPA2 na enable vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNA3 g0 na vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPA3 g0 na vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNC nc n7 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPC nc n7 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xc0 nc g0 n0 tap0 vbn vbp vdda vssa vdl_cell_s
xc1 n0 enable n1 tap1 vbn vbp vdda vssa vdl_cell_s
xc2 n1 enable n2 tap2 vbn vbp vdda vssa vdl_cell_s
xc3 n2 enable n3 tap3 vbn vbp vdda vssa vdl_cell_s
xc4 n3 enable n4 tap4 vbn vbp vdda vssa vdl_cell_s
xc5 n4 enable n5 tap5 vbn vbp vdda vssa vdl_cell_s
xc6 n5 enable n6 tap6 vbn vbp vdda vssa vdl_cell_s
xc7 n6 enable n7 tap7 vbn vbp vdda vssa vdl_cell_s
.ends

.subckt vdl_ring_f launch enable tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vbn vbp vdda vssa
XMNA1 na launch nx vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNA2 nx enable vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 na launch vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPA2 na enable vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNA3 g0 na vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPA3 g0 na vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNC nc n7 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPC nc n7 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xc0 nc g0 n0 tap0 vbn vbp vdda vssa vdl_cell_f
xc1 n0 enable n1 tap1 vbn vbp vdda vssa vdl_cell_f
xc2 n1 enable n2 tap2 vbn vbp vdda vssa vdl_cell_f
xc3 n2 enable n3 tap3 vbn vbp vdda vssa vdl_cell_f
xc4 n3 enable n4 tap4 vbn vbp vdda vssa vdl_cell_f
xc5 n4 enable n5 tap5 vbn vbp vdda vssa vdl_cell_f
xc6 n5 enable n6 tap6 vbn vbp vdda vssa vdl_cell_f
xc7 n6 enable n7 tap7 vbn vbp vdda vssa vdl_cell_f
.ends

.subckt vdl_cell_s in g out tap vbn vbp vdda vssa
* gating
XMNG1 xb in gx vssa sg13_lv_nmos w=1u l=0.4u ng=1 m=1
XMNG2 gx g vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPG1 xb in vdda vdda sg13_lv_pmos w=1u l=0.4u ng=1 m=1
XMPG2 xb g vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNX x xb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPX x xb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNXD xd x vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPXD xd x vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNXE xe xd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPXE xe xd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* starving NMOS, steered into sn or dumped
XMNS ns vbn vssa vssa sg13_lv_nmos w=20.8u l=10u ng=4 m=1
XMNI1 a tbd ns vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMNI2 sn x a vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMND1 vdda xd ne vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMND4 ne xd ns vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMND2 vdda out nd vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMND3 nd xe ns vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* starving PMOS, steered into sn or dumped
XMPS ps vbp vdda vdda sg13_lv_pmos w=35.3u l=8u ng=8 m=1
XMPI1 b tbd ps vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPI2 sn x b vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPD1 vssa xd pe vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPD4 pe xd ps vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPD2 vssa out pd vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPD3 pd xe ps vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
* finishers
XMNF1 sn tapd fn vssa sg13_lv_nmos w=1.5u l=0.2u ng=1 m=1
XMNF2 fn x vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPF2 fp x vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMPF1 sn tapd fp vdda sg13_lv_pmos w=3u l=0.2u ng=1 m=1
* sensing inverter
XMNR out sn vssa vssa sg13_lv_nmos w=4u l=1.35u ng=1 m=1
XMPR out sn vdda vdda sg13_lv_pmos w=9u l=0.36u ng=1 m=1
* tap buffer, its first stage is outb
XMNB1 tb out vssa vssa sg13_lv_nmos w=0.8u l=0.4u ng=1 m=1
XMPB1 tb out vdda vdda sg13_lv_pmos w=1.6u l=0.4u ng=1 m=1
XMNB2 tap tb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB2 tap tb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* late copies of tb
XMNT tbd tap vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT tbd tap vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNT2 tapd tbd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT2 tapd tbd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

.subckt vdl_cell_f in g out tap vbn vbp vdda vssa
* gating
XMNG1 xb in gx vssa sg13_lv_nmos w=1u l=0.4u ng=1 m=1
XMNG2 gx g vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPG1 xb in vdda vdda sg13_lv_pmos w=1u l=0.4u ng=1 m=1
XMPG2 xb g vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNX x xb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPX x xb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNXD xd x vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPXD xd x vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNXE xe xd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPXE xe xd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* starving NMOS, steered into sn or dumped
XMNS ns vbn vssa vssa sg13_lv_nmos w=21.19u l=10u ng=4 m=1
XMNI1 a tbd ns vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMNI2 sn x a vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMND1 vdda xd ne vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMND4 ne xd ns vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMND2 vdda out nd vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMND3 nd xe ns vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* starving PMOS, steered into sn or dumped
XMPS ps vbp vdda vdda sg13_lv_pmos w=36.23u l=8u ng=8 m=1
XMPI1 b tbd ps vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPI2 sn x b vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPD1 vssa xd pe vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPD4 pe xd ps vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPD2 vssa out pd vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
XMPD3 pd xe ps vdda sg13_lv_pmos w=6u l=0.15u ng=1 m=1
* finishers
XMNF1 sn tapd fn vssa sg13_lv_nmos w=1.5u l=0.2u ng=1 m=1
XMNF2 fn x vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPF2 fp x vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMPF1 sn tapd fp vdda sg13_lv_pmos w=3u l=0.2u ng=1 m=1
* sensing inverter
XMNR out sn vssa vssa sg13_lv_nmos w=4u l=1.35u ng=1 m=1
XMPR out sn vdda vdda sg13_lv_pmos w=9u l=0.36u ng=1 m=1
* tap buffer, its first stage is outb
XMNB1 tb out vssa vssa sg13_lv_nmos w=0.8u l=0.4u ng=1 m=1
XMPB1 tb out vdda vdda sg13_lv_pmos w=1.6u l=0.4u ng=1 m=1
XMNB2 tap tb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB2 tap tb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* late copies of tb
XMNT tbd tap vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT tbd tap vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNT2 tapd tbd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPT2 tapd tbd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
