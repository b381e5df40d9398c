* Inverter pair of the shared-current cell: axb drives act, act drives one switch
vdd vdd 0 1.2
vin in 0 pwl(0 0 1n 0 1.06n 1.2)
XMN1 o1 in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 o1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 o2 o1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP2 o2 o1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMN3 o3 o2 0 0 sg13_lv_nmos w=16u l=0.13u ng=2 m=1
.control
set num_threads=1
tran 0.1p 2n
meas tran tin when v(in)=0.6 rise=1
meas tran t1 when v(o1)=0.6 fall=1
meas tran t2 when v(o2)=0.6 rise=1
.endc
.end
