* tspc_dff clock to q
.include runs/header_tt.sp
.include build/netlist/tspc_dff.spice
Vdd vdd 0 {vdd}
Vck cks 0 PULSE(0 {vdd} 100p 50p 50p 160p 416.67p)
Vd ds 0 PULSE(0 {vdd} 300p 25p 25p 808p 1666.67p)
R1 cks ck 50
R2 ds d 50
X1 d ck q vdd 0 tspc_dff
X2 q ck q2 vdd 0 tspc_dff
XMn y q x 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMn2 x vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp y q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
C1 q 0 3f
.tran 1p 3.5n 0 2p
.control
run
meas tran cqr TRIG v(ck) VAL=0.6 RISE=2 TARG v(q) VAL=0.6 RISE=1 TD=450p
meas tran cqf TRIG v(ck) VAL=0.6 RISE=4 TARG v(q) VAL=0.6 FALL=1 TD=1300p
meas tran trr TRIG v(q) VAL=0.12 RISE=1 TD=450p TARG v(q) VAL=1.08 RISE=1 TD=450p
meas tran trf TRIG v(q) VAL=1.08 FALL=1 TD=1300p TARG v(q) VAL=0.12 FALL=1 TD=1300p
.endc
.end
