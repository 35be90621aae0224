* quadgen testbench, slow_hot, fsel=1
.include runs/header_slow_hot.sp
.include build/netlist/quadgen.spice
.include build/netlist/ali_chain.spice
.include build/netlist/modulator.spice

* supplies
Vdd vdd 0 {vdd}
Vqg vddq 0 {vdd}

* LO, sample clock and data through 50 ohm
Vloi loi_s 0 PULSE(0 {vdd} 0 25p 25p 183.333p 416.667p)
Vloq loq_s 0 PULSE(0 {vdd} 104.167p 25p 25p 183.333p 416.667p)
Vsclk sclk_s 0 PULSE(0 {vdd} 28.9352p 25p 25p 1641.67p 3333.33p)
Vfsel fsel_s 0 1.08
Vd d_s 0 PWL(0p 0 6896p 0 6921p 1.08 1.356e+04p 1.08 1.359e+04p 0 1.85e+04p 0)
Vsign sign_s 0 PWL(0p 0 1.023e+04p 0 1.025e+04p 1.08 1.85e+04p 1.08)
Rlo_i loi_s lo_i 50
Rlo_q loq_s lo_q 50
Rsclk sclk_s sclk 50
Rfsel fsel_s fsel 50
Rd d_s d 50
Rsign_i sign_s sign_i 50
Rsign_q sign_s sign_q 50

* block under test
Xqg lo_i lo_q sclk fsel sign_i sign_q ck_i ck_q cka_i cka_q vddq 0 quadgen

* one modulator input NAND per tap, other input high
.subckt modin a vdd vss
XMn y a x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMn2 x vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMp2 y vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends

* window spines: 120 modulator inputs each
Xmi ck_i vdd 0 modin m=120
Xmq ck_q vdd 0 modin m=120
* estimated wire load of each spine
Cwi ck_i 0 100f
Cwq ck_q 0 100f
Cwai cka_i 0 100f
Cwaq cka_q 0 100f

* flat copy of ali_chain, since m on a subcircuit does not reach nested subcircuits
.subckt ali_chain_flat d ck q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
XMp1_0 s1_0 d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMp2_0 a_0 ck s1_0 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMn1_0 a_0 d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp3_0 b_0 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2_0 b_0 a_0 s2_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMn3_0 s2_0 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMp4_0 qb_0 b_0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMn4_0 qb_0 ck s3_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn5_0 s3_0 b_0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn6_0 q0 qb_0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMp6_0 q0 qb_0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMp1_1 s1_1 q0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMp2_1 a_1 ck s1_1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMn1_1 a_1 q0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp3_1 b_1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2_1 b_1 a_1 s2_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMn3_1 s2_1 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMp4_1 qb_1 b_1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMn4_1 qb_1 ck s3_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn5_1 s3_1 b_1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn6_1 q1 qb_1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMp6_1 q1 qb_1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMp1_2 s1_2 q1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMp2_2 a_2 ck s1_2 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMn1_2 a_2 q1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp3_2 b_2 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2_2 b_2 a_2 s2_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMn3_2 s2_2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMp4_2 qb_2 b_2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMn4_2 qb_2 ck s3_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn5_2 s3_2 b_2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn6_2 q2 qb_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMp6_2 q2 qb_2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMp1_3 s1_3 q2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMp2_3 a_3 ck s1_3 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMn1_3 a_3 q2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp3_3 b_3 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2_3 b_3 a_3 s2_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMn3_3 s2_3 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMp4_3 qb_3 b_3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMn4_3 qb_3 ck s3_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn5_3 s3_3 b_3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn6_3 q3 qb_3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMp6_3 q3 qb_3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMp1_4 s1_4 q3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMp2_4 a_4 ck s1_4 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMn1_4 a_4 q3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp3_4 b_4 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2_4 b_4 a_4 s2_4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMn3_4 s2_4 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMp4_4 qb_4 b_4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMn4_4 qb_4 ck s3_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn5_4 s3_4 b_4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn6_4 q4 qb_4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMp6_4 q4 qb_4 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMp1_5 s1_5 q4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMp2_5 a_5 ck s1_5 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMn1_5 a_5 q4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp3_5 b_5 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2_5 b_5 a_5 s2_5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMn3_5 s2_5 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMp4_5 qb_5 b_5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMn4_5 qb_5 ck s3_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn5_5 s3_5 b_5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn6_5 q5 qb_5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMp6_5 q5 qb_5 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMp1_6 s1_6 q5 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMp2_6 a_6 ck s1_6 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMn1_6 a_6 q5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp3_6 b_6 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2_6 b_6 a_6 s2_6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMn3_6 s2_6 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMp4_6 qb_6 b_6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMn4_6 qb_6 ck s3_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn5_6 s3_6 b_6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn6_6 q6 qb_6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMp6_6 q6 qb_6 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMp1_7 s1_7 q6 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMp2_7 a_7 ck s1_7 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMn1_7 a_7 q6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp3_7 b_7 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2_7 b_7 a_7 s2_7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMn3_7 s2_7 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMp4_7 qb_7 b_7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMn4_7 qb_7 ck s3_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn5_7 s3_7 b_7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn6_7 q7 qb_7 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMp6_7 q7 qb_7 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
.ends

* ALI chains: one observed, fourteen as load
Xci d cka_i qi7 qi6 qi5 qi4 qi3 qi2 qi1 qi0 vdd 0 ali_chain
Xcq d cka_q qq7 qq6 qq5 qq4 qq3 qq2 qq1 qq0 vdd 0 ali_chain
Xli d cka_i li7 li6 li5 li4 li3 li2 li1 li0 vdd 0 ali_chain_flat m=14
Xlq d cka_q lq7 lq6 lq5 lq4 lq3 lq2 lq1 lq0 vdd 0 ali_chain_flat m=14
Xmqi0 qi0 vdd 0 modin
Xmqi1 qi1 vdd 0 modin
Xmqi2 qi2 vdd 0 modin
Xmqi3 qi3 vdd 0 modin
Xmqi4 qi4 vdd 0 modin
Xmqi5 qi5 vdd 0 modin
Xmqi6 qi6 vdd 0 modin
Xmqi7 qi7 vdd 0 modin
Xmqq0 qq0 vdd 0 modin
Xmqq1 qq1 vdd 0 modin
Xmqq2 qq2 vdd 0 modin
Xmqq3 qq3 vdd 0 modin
Xmqq4 qq4 vdd 0 modin
Xmqq5 qq5 vdd 0 modin
Xmqq6 qq6 vdd 0 modin
Xmqq7 qq7 vdd 0 modin

.tran 2p 4n 0 5p
.options method=gear reltol=1e-4

.save v(lo_i) v(ck_i) v(ck_q) v(cka_i) v(cka_q)
.control
set num_threads=1
run
wrdata q_slow_hot.txt v(lo_i) v(ck_i) v(ck_q) v(cka_i) v(cka_q)
rusage totcputime
.endc
.end
