* Delay cell with the starving devices at sn and ring-local bias lines: study netlist of vernier_core

.subckt vernier_core start stop enable tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_s6 tap_s7 tap_f0 tap_f1 tap_f2 tap_f3 tap_f4 tap_f5 tap_f6 tap_f7 vdda vssa
xbias vbn vbp vdda vssa vdl_bias
XRN_s vbn vbn_s vssa rppd w=4u l=12u m=1 b=0
XRP_s vbp vbp_s vssa rppd w=4u l=12u m=1 b=0
XMCN_s vdda vbn_s vdda vdda sg13_lv_pmos w=1200u l=10u ng=120 m=1
XMCP_s vssa vbp_s vssa vssa sg13_lv_nmos w=1200u l=10u ng=120 m=1
xring_s start enable tap_s0 tap_s1 tap_s2 tap_s3 tap_s4 tap_s5 tap_s6 tap_s7 vbn_s vbp_s vdda vssa vdl_ring_s
XRN_f vbn vbn_f vssa rppd w=4u l=11.215u m=1 b=0
XRP_f vbp vbp_f vssa rppd w=4u l=10.989u m=1 b=0
XMCN_f vdda vbn_f vdda vdda sg13_lv_pmos w=1284u l=10u ng=120 m=1
XMCP_f vssa vbp_f vssa vssa sg13_lv_nmos w=1310.4u l=10u ng=120 m=1
xring_f stop enable tap_f0 tap_f1 tap_f2 tap_f3 tap_f4 tap_f5 tap_f6 tap_f7 vbn_f vbp_f vdda vssa vdl_ring_f
.ends

.subckt vdl_bias vbn vbp vdda vssa
XMN1 vbn vbn vssa vssa sg13_lv_nmos w=17.5u l=2.6u ng=1 m=1
XMN2 vbp vbn nr vssa sg13_lv_nmos w=70u l=2.6u ng=7 m=1
XMP3 vbp vbp vdda vdda sg13_lv_pmos w=22.75u l=1.3u ng=1 m=1
XMP4 vbn vbp vdda vdda sg13_lv_pmos w=22.75u l=1.3u ng=1 m=1
XR1 nr vssa vssa rppd w=1u l=8u m=1 b=0
XMPU su vssa vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XMNU su vbn vssa vssa sg13_lv_nmos w=3u l=0.3u ng=1 m=1
XMNK vbp su vssa vssa sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMCBN vssa vbn vssa vssa sg13_lv_nmos w=20u l=10u ng=4 m=1
XMCBP vdda vbp vdda vdda sg13_lv_pmos w=20u l=10u ng=4 m=1
.ends

.subckt vdl_ring_s launch enable tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vbn_r vbp_r vdda vssa
XMNA1 na launch nx vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNA2 nx enable vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 na launch vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPA2 na enable vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNA3 g0 na vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMPA3 g0 na vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNC nc n7 vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMPC nc n7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xc0 nc g0 n0 tap0 vbn_r vbp_r vdda vssa vdl_cell_s
xc1 n0 enable n1 tap1 vbn_r vbp_r vdda vssa vdl_cell_s
xc2 n1 enable n2 tap2 vbn_r vbp_r vdda vssa vdl_cell_s
xc3 n2 enable n3 tap3 vbn_r vbp_r vdda vssa vdl_cell_s
xc4 n3 enable n4 tap4 vbn_r vbp_r vdda vssa vdl_cell_s
xc5 n4 enable n5 tap5 vbn_r vbp_r vdda vssa vdl_cell_s
xc6 n5 enable n6 tap6 vbn_r vbp_r vdda vssa vdl_cell_s
xc7 n6 enable n7 tap7 vbn_r vbp_r vdda vssa vdl_cell_s
.ends

.subckt vdl_ring_f launch enable tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vbn_r vbp_r vdda vssa
XMNA1 na launch nx vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNA2 nx enable vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 na launch vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPA2 na enable vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNA3 g0 na vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMPA3 g0 na vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNC nc n7 vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMPC nc n7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xc0 nc g0 n0 tap0 vbn_r vbp_r vdda vssa vdl_cell_f
xc1 n0 enable n1 tap1 vbn_r vbp_r vdda vssa vdl_cell_f
xc2 n1 enable n2 tap2 vbn_r vbp_r vdda vssa vdl_cell_f
xc3 n2 enable n3 tap3 vbn_r vbp_r vdda vssa vdl_cell_f
xc4 n3 enable n4 tap4 vbn_r vbp_r vdda vssa vdl_cell_f
xc5 n4 enable n5 tap5 vbn_r vbp_r vdda vssa vdl_cell_f
xc6 n5 enable n6 tap6 vbn_r vbp_r vdda vssa vdl_cell_f
xc7 n6 enable n7 tap7 vbn_r vbp_r vdda vssa vdl_cell_f
.ends

.subckt vdl_cell_s in g out tap vbn_r vbp_r vdda vssa
XMPI ps in vdda vdda sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMPG ps g vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPS sn vbp_r ps vdda sg13_lv_pmos w=130u l=1.3u ng=13 m=1
XMNS sn vbn_r ns vssa sg13_lv_nmos w=140u l=2.6u ng=14 m=1
XMNI ns in nm vssa sg13_lv_nmos w=30u l=0.13u ng=3 m=1
XMNG nm g vssa vssa sg13_lv_nmos w=60u l=0.13u ng=6 m=1
XMCN vssa sn vssa vssa sg13_lv_nmos w=12u l=2u ng=2 m=1
XMCP vdda sn vdda vdda sg13_lv_pmos w=12u l=2u ng=2 m=1
XMNR out sn vssa vssa sg13_lv_nmos w=12u l=1u ng=1 m=1
XMPR out sn vdda vdda sg13_lv_pmos w=14u l=0.7u ng=1 m=1
XMNB1 tb out vssa vssa sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XMPB1 tb out vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XMNB2 tap tb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB2 tap tb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

.subckt vdl_cell_f in g out tap vbn_r vbp_r vdda vssa
XMPI ps in vdda vdda sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMPG ps g vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPS sn vbp_r ps vdda sg13_lv_pmos w=141.96u l=1.3u ng=13 m=1
XMNS sn vbn_r ns vssa sg13_lv_nmos w=149.8u l=2.6u ng=14 m=1
XMNI ns in nm vssa sg13_lv_nmos w=30u l=0.13u ng=3 m=1
XMNG nm g vssa vssa sg13_lv_nmos w=60u l=0.13u ng=6 m=1
XMCN vssa sn vssa vssa sg13_lv_nmos w=12u l=2u ng=2 m=1
XMCP vdda sn vdda vdda sg13_lv_pmos w=12u l=2u ng=2 m=1
XMNR out sn vssa vssa sg13_lv_nmos w=12u l=1u ng=1 m=1
XMPR out sn vdda vdda sg13_lv_pmos w=14u l=0.7u ng=1 m=1
XMNB1 tb out vssa vssa sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XMPB1 tb out vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XMNB2 tap tb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB2 tap tb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
