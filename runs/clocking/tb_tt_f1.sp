* quadgen testbench, tt, fsel=1
.include runs/header_tt.sp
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
Vfsel fsel_s 0 1.2
Vd d_s 0 PWL(0p 0 6896p 0 6921p 1.2 1.356e+04p 1.2 1.359e+04p 0 1.85e+04p 0)
Vsign sign_s 0 PWL(0p 0 1.023e+04p 0 1.025e+04p 1.2 1.85e+04p 1.2)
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

.tran 2p 17.5n 0 5p
.options method=gear reltol=1e-4
.save v(lo_i) v(ck_i) v(ck_q) v(cka_i) v(cka_q) v(qi0) v(qi1) v(qi2) v(qi3) v(qi4) v(qi5) v(qi6) v(qi7) v(qq0) i(Vqg) i(Vdd) v(xqg.spi_2) v(xqg.spq_2) v(xqg.w0_2) v(xqg.w1_2) v(xqg.w2_2) v(xqg.w3_2)

.control
set num_threads=1
run
meas tran tlo WHEN v(lo_i)=0.6 RISE=1 TD=8295.83p
meas tran ck_i_r WHEN v(ck_i)=0.6 RISE=1 TD=8276.39p
meas tran ck_i_f WHEN v(ck_i)=0.6 FALL=1 TD=8380.56p
meas tran ck_q_r WHEN v(ck_q)=0.6 RISE=1 TD=8380.56p
meas tran ck_q_f WHEN v(ck_q)=0.6 FALL=1 TD=8484.72p
meas tran cka_i_r WHEN v(cka_i)=0.6 RISE=1 TD=8345.83p
meas tran cka_i_f WHEN v(cka_i)=0.6 FALL=1 TD=8519.44p
meas tran cka_q_r WHEN v(cka_q)=0.6 RISE=1 TD=8450p
meas tran cka_q_f WHEN v(cka_q)=0.6 FALL=1 TD=8635.19p
meas tran tlo_n WHEN v(lo_i)=0.6 RISE=1 TD=11629.2p
meas tran ck_i_nr WHEN v(ck_i)=0.6 RISE=1 TD=11818.1p
meas tran ck_i_nf WHEN v(ck_i)=0.6 FALL=1 TD=11922.2p
meas tran ck_q_nr WHEN v(ck_q)=0.6 RISE=1 TD=11922.2p
meas tran ck_q_nf WHEN v(ck_q)=0.6 FALL=1 TD=12026.4p
meas tran ck_i_flip1 WHEN v(ck_i)=0.6 RISE=1 TD=10081.9p
meas tran ck_q_flip1 WHEN v(ck_q)=0.6 RISE=1 TD=10186.1p
meas tran ck_i_flip2 WHEN v(ck_i)=0.6 RISE=2 TD=10081.9p
meas tran ck_q_flip2 WHEN v(ck_q)=0.6 RISE=2 TD=10186.1p
meas tran ck_i_flip3 WHEN v(ck_i)=0.6 RISE=3 TD=10081.9p
meas tran ck_q_flip3 WHEN v(ck_q)=0.6 RISE=3 TD=10186.1p
meas tran ck_i_flip4 WHEN v(ck_i)=0.6 RISE=4 TD=10081.9p
meas tran ck_q_flip4 WHEN v(ck_q)=0.6 RISE=4 TD=10186.1p
meas tran qi0_r WHEN v(qi0)=0.6 RISE=1 TD=6679.17p
meas tran qi1_r WHEN v(qi1)=0.6 RISE=1 TD=6679.17p
meas tran qi2_r WHEN v(qi2)=0.6 RISE=1 TD=6679.17p
meas tran qi3_r WHEN v(qi3)=0.6 RISE=1 TD=6679.17p
meas tran qi4_r WHEN v(qi4)=0.6 RISE=1 TD=6679.17p
meas tran qi5_r WHEN v(qi5)=0.6 RISE=1 TD=6679.17p
meas tran qi6_r WHEN v(qi6)=0.6 RISE=1 TD=6679.17p
meas tran qi7_r WHEN v(qi7)=0.6 RISE=1 TD=6679.17p
meas tran cka_i_1 WHEN v(cka_i)=0.6 RISE=1 TD=7095.83p
meas tran qi0_1 WHEN v(qi0)=0.6 RISE=1 TD=7095.83p
meas tran cka_q_1 WHEN v(cka_q)=0.6 RISE=1 TD=7200p
meas tran qq0_1 WHEN v(qq0)=0.6 RISE=1 TD=7200p
meas tran wi_close_up WHEN v(ck_i)=0.12 FALL=1 TD=7130.56p
meas tran wi_open_up WHEN v(ck_i)=0.12 RISE=1 TD=7234.72p
meas tran wq_close_up WHEN v(ck_q)=0.12 FALL=1 TD=7234.72p
meas tran wq_open_up WHEN v(ck_q)=0.12 RISE=1 TD=7338.89p
meas tran qi0_start_up WHEN v(qi0)=0.12 RISE=1 TD=7095.83p
meas tran qi0_end_up WHEN v(qi0)=1.08 RISE=1 TD=7095.83p
meas tran qq0_start_up WHEN v(qq0)=0.12 RISE=1 TD=7200p
meas tran qq0_end_up WHEN v(qq0)=1.08 RISE=1 TD=7200p
meas tran wi_close_dn WHEN v(ck_i)=0.12 FALL=1 TD=13797.2p
meas tran wi_open_dn WHEN v(ck_i)=0.12 RISE=1 TD=13901.4p
meas tran wq_close_dn WHEN v(ck_q)=0.12 FALL=1 TD=13901.4p
meas tran wq_open_dn WHEN v(ck_q)=0.12 RISE=1 TD=14005.6p
meas tran qi0_start_dn WHEN v(qi0)=1.08 FALL=1 TD=13762.5p
meas tran qi0_end_dn WHEN v(qi0)=0.12 FALL=1 TD=13762.5p
meas tran qq0_start_dn WHEN v(qq0)=1.08 FALL=1 TD=13866.7p
meas tran qq0_end_dn WHEN v(qq0)=0.12 FALL=1 TD=13866.7p
meas tran cka_i_d WHEN v(cka_i)=0.6 RISE=1 TD=13762.5p
meas tran sel_i WHEN v(xqg.spi_2)=0.6 RISE=1 TD=10290.3p
meas tran sel_q WHEN v(xqg.spq_2)=0.6 RISE=1 TD=10359.7p
meas tran w0_end_mux WHEN v(xqg.w0_2)=0.6 RISE=1 TD=10325p
meas tran w2_start_mux WHEN v(xqg.w2_2)=0.6 FALL=1 TD=10394.4p
meas tran w1_end_mux WHEN v(xqg.w1_2)=0.6 RISE=1 TD=10429.2p
meas tran w3_start_mux WHEN v(xqg.w3_2)=0.6 FALL=1 TD=10498.6p
meas tran qi0_d WHEN v(qi0)=0.6 FALL=1 TD=13762.5p
meas tran cka_i_pulses_avg AVG v(cka_i) FROM=8345.83p TO=11679.2p
meas tran qi0_min MIN v(qi0) FROM=7512.5p TO=13345.8p
meas tran qi7_max MAX v(qi7) FROM=7512.5p TO=9595.83p
meas tran iq_avg AVG i(Vqg) FROM=8345.83p TO=11679.2p
meas tran ia_avg AVG i(Vdd) FROM=8345.83p TO=11679.2p
let per = 4.16667e-10
let ck_i_rise_deg = (ck_i_r-tlo)*360/4.16667e-10
let ck_i_width_ps = (ck_i_f-ck_i_r)*1e12
let ck_q_rise_deg = (ck_q_r-tlo)*360/4.16667e-10
let ck_q_width_ps = (ck_q_f-ck_q_r)*1e12
let cka_i_rise_deg = (cka_i_r-tlo)*360/4.16667e-10
let cka_i_high_ps = (cka_i_f-cka_i_r)*1e12
let cka_q_rise_deg = (cka_q_r-tlo)*360/4.16667e-10
let cka_q_high_ps = (cka_q_f-cka_q_r)*1e12
let ck_i_neg_rise_deg = (ck_i_nr-tlo_n)*360/4.16667e-10
let ck_i_neg_width_ps = (ck_i_nf-ck_i_nr)*1e12
let ck_q_neg_rise_deg = (ck_q_nr-tlo_n)*360/4.16667e-10
let ck_q_neg_width_ps = (ck_q_nf-ck_q_nr)*1e12
let ck_i_flip1_deg = (ck_i_flip1-1.04292e-08)*360/4.16667e-10
let ck_q_flip1_deg = (ck_q_flip1-1.04292e-08)*360/4.16667e-10
let ck_i_flip2_deg = (ck_i_flip2-1.04292e-08)*360/4.16667e-10
let ck_q_flip2_deg = (ck_q_flip2-1.04292e-08)*360/4.16667e-10
let ck_i_flip3_deg = (ck_i_flip3-1.04292e-08)*360/4.16667e-10
let ck_q_flip3_deg = (ck_q_flip3-1.04292e-08)*360/4.16667e-10
let ck_i_flip4_deg = (ck_i_flip4-1.04292e-08)*360/4.16667e-10
let ck_q_flip4_deg = (ck_q_flip4-1.04292e-08)*360/4.16667e-10
let tap0_cycle = (qi0_r-6.67917e-09)/per
let tap1_cycle = (qi1_r-6.67917e-09)/per
let tap2_cycle = (qi2_r-6.67917e-09)/per
let tap3_cycle = (qi3_r-6.67917e-09)/per
let tap4_cycle = (qi4_r-6.67917e-09)/per
let tap5_cycle = (qi5_r-6.67917e-09)/per
let tap6_cycle = (qi6_r-6.67917e-09)/per
let tap7_cycle = (qi7_r-6.67917e-09)/per
let clk_to_q_i_ps = (qi0_1-cka_i_1)*1e12
let clk_to_q_q_ps = (qq0_1-cka_q_1)*1e12
let clk_to_q_i_fall_ps = (qi0_d-cka_i_d)*1e12
let sel_i_after_w0_ps = (sel_i-w0_end_mux)*1e12
let sel_i_before_w2_ps = (w2_start_mux-sel_i)*1e12
let sel_q_after_w1_ps = (sel_q-w1_end_mux)*1e12
let sel_q_before_w3_ps = (w3_start_mux-sel_q)*1e12
let i_after_close_up_ps = (qi0_start_up-wi_close_up)*1e12
let i_before_open_up_ps = (wi_open_up-qi0_end_up)*1e12
let q_after_close_up_ps = (qq0_start_up-wq_close_up)*1e12
let q_before_open_up_ps = (wq_open_up-qq0_end_up)*1e12
let i_after_close_dn_ps = (qi0_start_dn-wi_close_dn)*1e12
let i_before_open_dn_ps = (wi_open_dn-qi0_end_dn)*1e12
let q_after_close_dn_ps = (qq0_start_dn-wq_close_dn)*1e12
let q_before_open_dn_ps = (wq_open_dn-qq0_end_dn)*1e12
let cka_i_duty = cka_i_pulses_avg/1.2
let qi0_held_min = qi0_min
let qi7_early_max = qi7_max
let p_quadgen_mw = -iq_avg*1.2*1e3
let p_chains_loads_mw = -ia_avg*1.2*1e3
echo ck_i_rise_deg = $&ck_i_rise_deg
echo ck_i_width_ps = $&ck_i_width_ps
echo ck_q_rise_deg = $&ck_q_rise_deg
echo ck_q_width_ps = $&ck_q_width_ps
echo cka_i_rise_deg = $&cka_i_rise_deg
echo cka_i_high_ps = $&cka_i_high_ps
echo cka_q_rise_deg = $&cka_q_rise_deg
echo cka_q_high_ps = $&cka_q_high_ps
echo ck_i_neg_rise_deg = $&ck_i_neg_rise_deg
echo ck_i_neg_width_ps = $&ck_i_neg_width_ps
echo ck_q_neg_rise_deg = $&ck_q_neg_rise_deg
echo ck_q_neg_width_ps = $&ck_q_neg_width_ps
echo ck_i_flip1_deg = $&ck_i_flip1_deg
echo ck_q_flip1_deg = $&ck_q_flip1_deg
echo ck_i_flip2_deg = $&ck_i_flip2_deg
echo ck_q_flip2_deg = $&ck_q_flip2_deg
echo ck_i_flip3_deg = $&ck_i_flip3_deg
echo ck_q_flip3_deg = $&ck_q_flip3_deg
echo ck_i_flip4_deg = $&ck_i_flip4_deg
echo ck_q_flip4_deg = $&ck_q_flip4_deg
echo tap0_cycle = $&tap0_cycle
echo tap1_cycle = $&tap1_cycle
echo tap2_cycle = $&tap2_cycle
echo tap3_cycle = $&tap3_cycle
echo tap4_cycle = $&tap4_cycle
echo tap5_cycle = $&tap5_cycle
echo tap6_cycle = $&tap6_cycle
echo tap7_cycle = $&tap7_cycle
echo clk_to_q_i_ps = $&clk_to_q_i_ps
echo clk_to_q_q_ps = $&clk_to_q_q_ps
echo clk_to_q_i_fall_ps = $&clk_to_q_i_fall_ps
echo sel_i_after_w0_ps = $&sel_i_after_w0_ps
echo sel_i_before_w2_ps = $&sel_i_before_w2_ps
echo sel_q_after_w1_ps = $&sel_q_after_w1_ps
echo sel_q_before_w3_ps = $&sel_q_before_w3_ps
echo i_after_close_up_ps = $&i_after_close_up_ps
echo i_before_open_up_ps = $&i_before_open_up_ps
echo q_after_close_up_ps = $&q_after_close_up_ps
echo q_before_open_up_ps = $&q_before_open_up_ps
echo i_after_close_dn_ps = $&i_after_close_dn_ps
echo i_before_open_dn_ps = $&i_before_open_dn_ps
echo q_after_close_dn_ps = $&q_after_close_dn_ps
echo q_before_open_dn_ps = $&q_before_open_dn_ps
echo cka_i_duty = $&cka_i_duty
echo qi0_held_min = $&qi0_held_min
echo qi7_early_max = $&qi7_early_max
echo p_quadgen_mw = $&p_quadgen_mw
echo p_chains_loads_mw = $&p_chains_loads_mw
rusage totcputime
.endc
.end
