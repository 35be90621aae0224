* run at tt, 1.2 V, 27 C
* modulator split: the pa_full deck at tt with the supply pins of the extracted row's modulator devices on separate ammeters; run from the project root, where it leaves pa_full.txt and pa_full.seg
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 rshunt=1e10
.temp 27
.param vdd=1.2
.param vddpa=1.0
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include build/netlist/quadgen.spice
.include build/netlist/bias.spice
.include build/netlist/ali_chain.spice

* the extracted row with the modulator's supply pins split by group
* slices, extracted by the project
* slices
.subckt slices di[7] di[6] di[5] di[4] di[3] di[2] di[1] di[0] dq[7] dq[6] dq[5] dq[4] dq[3] dq[2] dq[1] dq[0] cki ckq vcas drain vdd vss vdd_win_i vss_win_i vdd_win_q vss_win_q vdd_dat_i vss_dat_i vdd_dat_q vss_dat_q vdd_out vss_out vdd_stack_i vss_stack_i vdd_stack_q vss_stack_q
X0 drain vcas xpa7.mid vss sg13_hv_nmos ad=9.5e-12 as=9.5e-12 l=0.5u pd=5.38e-05 pre_layout=0 ps=5.38e-05 w=5e-05 ng=10
X1 vss_stack_i di[7] xmod7.a_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X2 g2 xmod2.b vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X5 g5 xmod5.a vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X6 vss g3 xpa3.mid vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 l=0.3u pd=1.136e-05 pre_layout=0 ps=5.76e-06 w=5e-06 ng=2
X8 g1 xmod1.a vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X9 g7 xmod7.b vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X10 vss_stack_i di[3] xmod3.a_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X11 drain vcas xpa4.mid vss sg13_hv_nmos ad=9.5e-12 as=9.5e-12 l=0.5u pd=5.38e-05 pre_layout=0 ps=5.38e-05 w=5e-05 ng=10
X13 g6 xmod6.a xmod6.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X14 vss g2 xpa2.mid vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 l=0.3u pd=1.136e-05 pre_layout=0 ps=5.76e-06 w=5e-06 ng=2
X15 xmod2.a cki xmod2.a_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X16 vss_stack_q dq[6] xmod6.b_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X17 drain vcas xpa0.mid vss sg13_hv_nmos ad=3.4e-12 as=1.9e-12 l=0.5u pd=2.136e-05 pre_layout=0 ps=1.076e-05 w=1e-05 ng=2
X21 drain vcas xpa1.mid vss sg13_hv_nmos ad=9.5e-12 as=9.5e-12 l=0.5u pd=5.38e-05 pre_layout=0 ps=5.38e-05 w=5e-05 ng=10
X22 g3 xmod3.b vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X23 vdd_dat_i di[6] xmod6.a vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X24 drain vcas xpa0.mid vss sg13_hv_nmos ad=9.5e-12 as=9.5e-12 l=0.5u pd=5.38e-05 pre_layout=0 ps=5.38e-05 w=5e-05 ng=10
X25 drain vcas xpa6.mid vss sg13_hv_nmos ad=9.5e-12 as=9.5e-12 l=0.5u pd=5.38e-05 pre_layout=0 ps=5.38e-05 w=5e-05 ng=10
X27 xmod7.a cki xmod7.a_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X28 vss g7 xpa7.mid vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 l=0.3u pd=1.136e-05 pre_layout=0 ps=5.76e-06 w=5e-06 ng=2
X29 drain vcas xpa5.mid vss sg13_hv_nmos ad=9.5e-12 as=9.5e-12 l=0.5u pd=5.38e-05 pre_layout=0 ps=5.38e-05 w=5e-05 ng=10
X30 drain vcas xpa2.mid vss sg13_hv_nmos ad=9.5e-12 as=9.5e-12 l=0.5u pd=5.38e-05 pre_layout=0 ps=5.38e-05 w=5e-05 ng=10
X31 vdd_dat_q dq[4] xmod4.b vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X34 g0 xmod0.b vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X37 drain vcas xpa2.mid vss sg13_hv_nmos ad=3.4e-12 as=1.9e-12 l=0.5u pd=2.136e-05 pre_layout=0 ps=1.076e-05 w=1e-05 ng=2
X38 vdd_dat_q dq[0] xmod0.b vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X40 vss_out xmod5.b xmod5.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X41 g0 xmod0.a vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X44 xmod5.b ckq xmod5.b_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X45 vss_stack_q dq[3] xmod3.b_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X46 g4 xmod4.a xmod4.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X47 vss_stack_q dq[5] xmod5.b_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X49 drain vcas xpa3.mid vss sg13_hv_nmos ad=9.5e-12 as=9.5e-12 l=0.5u pd=5.38e-05 pre_layout=0 ps=5.38e-05 w=5e-05 ng=10
X50 vss_stack_q dq[1] xmod1.b_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X51 g2 xmod2.a xmod2.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X52 vdd_win_q ckq xmod3.b vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X53 vss_stack_q dq[2] xmod2.b_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X55 vdd_dat_i di[2] xmod2.a vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X56 g6 xmod6.a vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X57 g7 xmod7.a xmod7.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X58 vss_stack_q dq[7] xmod7.b_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X60 drain vcas xpa1.mid vss sg13_hv_nmos ad=3.4e-12 as=1.9e-12 l=0.5u pd=2.136e-05 pre_layout=0 ps=1.076e-05 w=1e-05 ng=2
X62 vss_stack_i di[4] xmod4.a_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X63 vss_out xmod4.b xmod4.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X64 vss g4 xpa4.mid vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 l=0.3u pd=1.136e-05 pre_layout=0 ps=5.76e-06 w=5e-06 ng=2
X67 drain vcas xpa5.mid vss sg13_hv_nmos ad=3.4e-12 as=1.9e-12 l=0.5u pd=2.136e-05 pre_layout=0 ps=1.076e-05 w=1e-05 ng=2
X69 vdd_dat_i di[7] xmod7.a vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X71 vss_out xmod1.b xmod1.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X72 xmod3.a cki xmod3.a_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X73 vss_stack_i di[1] xmod1.a_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X75 vdd_win_i cki xmod5.a vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X76 xmod1.b ckq xmod1.b_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X77 g5 xmod5.b vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X82 vdd_win_i cki xmod1.a vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X83 vdd_dat_q dq[5] xmod5.b vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X85 g3 xmod3.a vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X93 g2 xmod2.a vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X95 drain vcas xpa4.mid vss sg13_hv_nmos ad=3.4e-12 as=1.9e-12 l=0.5u pd=2.136e-05 pre_layout=0 ps=1.076e-05 w=1e-05 ng=2
X97 xmod0.a cki xmod0.a_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X101 g7 xmod7.a vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X102 vss_stack_i di[0] xmod0.a_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X108 drain vcas xpa6.mid vss sg13_hv_nmos ad=3.4e-12 as=1.9e-12 l=0.5u pd=2.136e-05 pre_layout=0 ps=1.076e-05 w=1e-05 ng=2
X114 vdd_dat_q dq[1] xmod1.b vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X116 vss_out xmod6.b xmod6.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X117 vss_stack_i di[6] xmod6.a_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X120 xmod6.b ckq xmod6.b_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X122 vss_out xmod2.b xmod2.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X124 vdd_win_i cki xmod6.a vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X125 xmod2.b ckq xmod2.b_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X127 vdd_dat_i di[4] xmod4.a vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X128 vss_stack_q dq[0] xmod0.b_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X130 vdd_win_q ckq xmod4.b vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X131 vss_out xmod7.b xmod7.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X132 drain vcas xpa3.mid vss sg13_hv_nmos ad=3.4e-12 as=1.9e-12 l=0.5u pd=2.136e-05 pre_layout=0 ps=1.076e-05 w=1e-05 ng=2
X136 xmod7.b ckq xmod7.b_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X137 vdd_win_q ckq xmod0.b vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X143 vss_out xmod3.b xmod3.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X144 vss g5 xpa5.mid vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 l=0.3u pd=1.136e-05 pre_layout=0 ps=5.76e-06 w=5e-06 ng=2
X146 vss_stack_i di[5] xmod5.a_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X152 g3 xmod3.a xmod3.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X153 vss g1 xpa1.mid vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 l=0.3u pd=1.136e-05 pre_layout=0 ps=5.76e-06 w=5e-06 ng=2
X154 drain vcas xpa7.mid vss sg13_hv_nmos ad=3.4e-12 as=1.9e-12 l=0.5u pd=2.136e-05 pre_layout=0 ps=1.076e-05 w=1e-05 ng=2
X158 vdd_dat_i di[3] xmod3.a vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X159 g0 xmod0.a xmod0.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X162 vdd_dat_q dq[6] xmod6.b vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X163 vdd_win_i cki xmod2.a vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X166 g4 xmod4.a vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X170 vdd_win_i cki xmod7.a vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X171 xmod4.a cki xmod4.a_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X184 g4 xmod4.b vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X187 vdd_win_q ckq xmod5.b vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X191 vdd_dat_q dq[3] xmod3.b vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X195 g1 xmod1.b vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X200 vss g6 xpa6.mid vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 l=0.3u pd=1.136e-05 pre_layout=0 ps=5.76e-06 w=5e-06 ng=2
X204 g5 xmod5.a xmod5.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X205 vss g0 xpa0.mid vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 l=0.3u pd=1.136e-05 pre_layout=0 ps=5.76e-06 w=5e-06 ng=2
X207 vss_stack_q dq[4] xmod4.b_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X209 g1 xmod1.a xmod1.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X215 vdd_win_i cki xmod3.a vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X218 vdd_win_q ckq xmod1.b vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X229 xmod3.b ckq xmod3.b_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X231 vss_out xmod0.b xmod0.g_mid vss sg13_lv_nmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X236 vss_stack_i di[2] xmod2.a_mid vss sg13_lv_nmos ad=2.04e-12 as=1.14e-12 l=0.13u pd=1.336e-05 pre_layout=0 ps=6.76e-06 w=6e-06 ng=2
X238 g6 xmod6.b vdd_out vdd sg13_lv_pmos ad=1.02e-12 as=5.7e-13 l=0.13u pd=7.36e-06 pre_layout=0 ps=3.76e-06 w=3e-06 ng=2
X241 vdd_win_i cki xmod0.a vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X246 vdd_dat_i di[0] xmod0.a vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X249 xmod5.a cki xmod5.a_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X257 xmod1.a cki xmod1.a_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X266 vdd_win_q ckq xmod6.b vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X274 vdd_win_q ckq xmod2.b vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X277 vdd_dat_q dq[2] xmod2.b vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X281 vdd_win_q ckq xmod7.b vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X287 vdd_dat_q dq[7] xmod7.b vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X289 vdd_dat_i di[5] xmod5.a vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X294 vdd_dat_i di[1] xmod1.a vdd sg13_lv_pmos ad=3.4e-13 as=3.4e-13 l=0.13u pd=2.68e-06 pre_layout=0 ps=2.68e-06 w=1e-06 ng=1
X302 xmod6.a cki xmod6.a_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X308 xmod4.b ckq xmod4.b_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
X316 vdd_win_i cki xmod4.a vdd sg13_lv_pmos ad=6.8e-13 as=6.8e-13 l=0.13u pd=4.68e-06 pre_layout=0 ps=4.68e-06 w=2e-06 ng=1
X319 xmod0.b ckq xmod0.b_mid vss sg13_lv_nmos ad=1.02e-12 as=1.02e-12 l=0.13u pd=6.68e-06 pre_layout=0 ps=6.68e-06 w=3e-06 ng=1
Cw0 cki ckq 3.35084e-15
Cw1 cki di[0] 1.5807e-16
Cw2 cki di[1] 1.5807e-16
Cw3 cki di[2] 1.5807e-16
Cw4 cki di[3] 1.5807e-16
Cw5 cki di[4] 1.5807e-16
Cw6 cki di[5] 1.5807e-16
Cw7 cki di[6] 1.5807e-16
Cw8 cki di[7] 1.5807e-16
Cw9 cki dq[0] 1.778e-17
Cw10 cki dq[1] 1.778e-17
Cw11 cki dq[2] 1.778e-17
Cw12 cki dq[3] 1.778e-17
Cw13 cki dq[4] 1.778e-17
Cw14 cki dq[5] 1.778e-17
Cw15 cki dq[6] 1.778e-17
Cw16 cki dq[7] 1.764e-17
Cw17 cki g0 3.368e-17
Cw18 cki g1 3.368e-17
Cw19 cki g2 3.368e-17
Cw20 cki g3 3.368e-17
Cw21 cki g4 3.368e-17
Cw22 cki g5 3.368e-17
Cw23 cki g6 3.368e-17
Cw24 cki g7 3.256e-17
Cw25 cki vcas 1.65e-18
Cw26 cki vdd 2.47648e-15
Cw27 cki vss 5.08671e-15
Cw28 cki xmod0.a 5.5968e-16
Cw29 cki xmod0.a_mid 7.348e-17
Cw30 cki xmod0.b 1.0081e-16
Cw31 cki xmod1.a 5.6249e-16
Cw32 cki xmod1.a_mid 7.348e-17
Cw33 cki xmod1.b 1.0081e-16
Cw34 cki xmod2.a 5.6249e-16
Cw35 cki xmod2.a_mid 7.348e-17
Cw36 cki xmod2.b 1.0081e-16
Cw37 cki xmod3.a 5.6249e-16
Cw38 cki xmod3.a_mid 7.348e-17
Cw39 cki xmod3.b 1.0081e-16
Cw40 cki xmod4.a 5.6249e-16
Cw41 cki xmod4.a_mid 7.348e-17
Cw42 cki xmod4.b 1.0081e-16
Cw43 cki xmod5.a 5.6249e-16
Cw44 cki xmod5.a_mid 7.348e-17
Cw45 cki xmod5.b 1.0081e-16
Cw46 cki xmod6.a 5.6249e-16
Cw47 cki xmod6.a_mid 7.348e-17
Cw48 cki xmod6.b 1.0081e-16
Cw49 cki xmod7.a 5.6203e-16
Cw50 cki xmod7.a_mid 7.348e-17
Cw51 cki xmod7.b 7.319e-17
Cw52 ckq di[0] 1.6845e-16
Cw53 ckq di[1] 1.6845e-16
Cw54 ckq di[2] 1.6845e-16
Cw55 ckq di[3] 1.6845e-16
Cw56 ckq di[4] 1.6845e-16
Cw57 ckq di[5] 1.6845e-16
Cw58 ckq di[6] 1.6845e-16
Cw59 ckq di[7] 1.6845e-16
Cw60 ckq dq[0] 1.6094e-16
Cw61 ckq dq[1] 1.6094e-16
Cw62 ckq dq[2] 1.6094e-16
Cw63 ckq dq[3] 1.6094e-16
Cw64 ckq dq[4] 1.6094e-16
Cw65 ckq dq[5] 1.6094e-16
Cw66 ckq dq[6] 1.6094e-16
Cw67 ckq dq[7] 1.6094e-16
Cw68 ckq g0 4.074e-17
Cw69 ckq g1 4.074e-17
Cw70 ckq g2 4.074e-17
Cw71 ckq g3 4.074e-17
Cw72 ckq g4 4.074e-17
Cw73 ckq g5 4.074e-17
Cw74 ckq g6 4.074e-17
Cw75 ckq g7 3.991e-17
Cw76 ckq vdd 1.38902e-15
Cw77 ckq vss 5.36186e-15
Cw78 ckq xmod0.a 8.662e-17
Cw79 ckq xmod0.a_mid 1.078e-17
Cw80 ckq xmod0.b 5.0604e-16
Cw81 ckq xmod0.b_mid 9.321e-17
Cw82 ckq xmod0.g_mid 9.64e-18
Cw83 ckq xmod1.a 8.942e-17
Cw84 ckq xmod1.a_mid 1.078e-17
Cw85 ckq xmod1.b 5.0604e-16
Cw86 ckq xmod1.b_mid 9.321e-17
Cw87 ckq xmod1.g_mid 9.64e-18
Cw88 ckq xmod2.a 8.942e-17
Cw89 ckq xmod2.a_mid 1.078e-17
Cw90 ckq xmod2.b 5.0604e-16
Cw91 ckq xmod2.b_mid 9.321e-17
Cw92 ckq xmod2.g_mid 9.64e-18
Cw93 ckq xmod3.a 8.942e-17
Cw94 ckq xmod3.a_mid 1.078e-17
Cw95 ckq xmod3.b 5.0604e-16
Cw96 ckq xmod3.b_mid 9.321e-17
Cw97 ckq xmod3.g_mid 9.64e-18
Cw98 ckq xmod4.a 8.942e-17
Cw99 ckq xmod4.a_mid 1.078e-17
Cw100 ckq xmod4.b 5.0604e-16
Cw101 ckq xmod4.b_mid 9.321e-17
Cw102 ckq xmod4.g_mid 9.64e-18
Cw103 ckq xmod5.a 8.942e-17
Cw104 ckq xmod5.a_mid 1.078e-17
Cw105 ckq xmod5.b 5.0604e-16
Cw106 ckq xmod5.b_mid 9.321e-17
Cw107 ckq xmod5.g_mid 9.64e-18
Cw108 ckq xmod6.a 8.942e-17
Cw109 ckq xmod6.a_mid 1.078e-17
Cw110 ckq xmod6.b 5.0604e-16
Cw111 ckq xmod6.b_mid 9.321e-17
Cw112 ckq xmod6.g_mid 9.64e-18
Cw113 ckq xmod7.a 8.942e-17
Cw114 ckq xmod7.a_mid 1.078e-17
Cw115 ckq xmod7.b 5.0471e-16
Cw116 ckq xmod7.b_mid 9.321e-17
Cw117 ckq xmod7.g_mid 9.64e-18
Cw118 di[0] dq[0] 4.862e-17
Cw119 di[0] g0 1.23e-18
Cw120 di[0] vdd 3.9755e-16
Cw121 di[0] vss 5.4162e-16
Cw122 di[0] xmod0.a 4.4998e-16
Cw123 di[0] xmod0.a_mid 9.665e-17
Cw124 di[0] xmod0.b 1.3582e-16
Cw125 di[1] dq[1] 4.862e-17
Cw126 di[1] g1 1.23e-18
Cw127 di[1] vdd 3.8287e-16
Cw128 di[1] vss 5.6026e-16
Cw129 di[1] xmod1.a 4.4998e-16
Cw130 di[1] xmod1.a_mid 9.665e-17
Cw131 di[1] xmod1.b 1.3582e-16
Cw132 di[2] dq[2] 4.862e-17
Cw133 di[2] g2 1.23e-18
Cw134 di[2] vdd 3.8287e-16
Cw135 di[2] vss 5.6026e-16
Cw136 di[2] xmod2.a 4.4998e-16
Cw137 di[2] xmod2.a_mid 9.665e-17
Cw138 di[2] xmod2.b 1.3582e-16
Cw139 di[3] dq[3] 4.862e-17
Cw140 di[3] g3 1.23e-18
Cw141 di[3] vdd 3.8287e-16
Cw142 di[3] vss 5.6026e-16
Cw143 di[3] xmod3.a 4.4998e-16
Cw144 di[3] xmod3.a_mid 9.665e-17
Cw145 di[3] xmod3.b 1.3582e-16
Cw146 di[4] dq[4] 4.862e-17
Cw147 di[4] g4 1.23e-18
Cw148 di[4] vdd 3.8287e-16
Cw149 di[4] vss 5.6026e-16
Cw150 di[4] xmod4.a 4.4998e-16
Cw151 di[4] xmod4.a_mid 9.665e-17
Cw152 di[4] xmod4.b 1.3582e-16
Cw153 di[5] dq[5] 4.862e-17
Cw154 di[5] g5 1.23e-18
Cw155 di[5] vdd 3.8287e-16
Cw156 di[5] vss 5.6026e-16
Cw157 di[5] xmod5.a 4.4998e-16
Cw158 di[5] xmod5.a_mid 9.665e-17
Cw159 di[5] xmod5.b 1.3582e-16
Cw160 di[6] dq[6] 4.862e-17
Cw161 di[6] g6 1.23e-18
Cw162 di[6] vdd 3.8287e-16
Cw163 di[6] vss 5.6026e-16
Cw164 di[6] xmod6.a 4.4998e-16
Cw165 di[6] xmod6.a_mid 9.665e-17
Cw166 di[6] xmod6.b 1.3582e-16
Cw167 di[7] dq[7] 4.862e-17
Cw168 di[7] g7 1.23e-18
Cw169 di[7] vdd 3.8287e-16
Cw170 di[7] vss 5.6026e-16
Cw171 di[7] xmod7.a 4.4998e-16
Cw172 di[7] xmod7.a_mid 9.665e-17
Cw173 di[7] xmod7.b 1.3582e-16
Cw174 dq[0] g0 1.9736e-16
Cw175 dq[0] vdd 3.7696e-16
Cw176 dq[0] vss 5.5235e-16
Cw177 dq[0] xmod0.a 2.2551e-16
Cw178 dq[0] xmod0.b 4.5016e-16
Cw179 dq[0] xmod0.b_mid 9.642e-17
Cw180 dq[1] g1 1.9736e-16
Cw181 dq[1] vdd 3.7696e-16
Cw182 dq[1] vss 5.5235e-16
Cw183 dq[1] xmod1.a 2.2551e-16
Cw184 dq[1] xmod1.b 4.5016e-16
Cw185 dq[1] xmod1.b_mid 9.642e-17
Cw186 dq[2] g2 1.9736e-16
Cw187 dq[2] vdd 3.7696e-16
Cw188 dq[2] vss 5.5235e-16
Cw189 dq[2] xmod2.a 2.2551e-16
Cw190 dq[2] xmod2.b 4.5016e-16
Cw191 dq[2] xmod2.b_mid 9.642e-17
Cw192 dq[3] g3 1.9736e-16
Cw193 dq[3] vdd 3.7696e-16
Cw194 dq[3] vss 5.5235e-16
Cw195 dq[3] xmod3.a 2.2551e-16
Cw196 dq[3] xmod3.b 4.5016e-16
Cw197 dq[3] xmod3.b_mid 9.642e-17
Cw198 dq[4] g4 1.9736e-16
Cw199 dq[4] vdd 3.7696e-16
Cw200 dq[4] vss 5.5235e-16
Cw201 dq[4] xmod4.a 2.2551e-16
Cw202 dq[4] xmod4.b 4.5016e-16
Cw203 dq[4] xmod4.b_mid 9.642e-17
Cw204 dq[5] g5 1.9736e-16
Cw205 dq[5] vdd 3.7696e-16
Cw206 dq[5] vss 5.5235e-16
Cw207 dq[5] xmod5.a 2.2551e-16
Cw208 dq[5] xmod5.b 4.5016e-16
Cw209 dq[5] xmod5.b_mid 9.642e-17
Cw210 dq[6] g6 1.9736e-16
Cw211 dq[6] vdd 3.7696e-16
Cw212 dq[6] vss 5.5235e-16
Cw213 dq[6] xmod6.a 2.2551e-16
Cw214 dq[6] xmod6.b 4.5016e-16
Cw215 dq[6] xmod6.b_mid 9.642e-17
Cw216 dq[7] g7 1.9736e-16
Cw217 dq[7] vdd 3.7717e-16
Cw218 dq[7] vss 5.5235e-16
Cw219 dq[7] xmod7.a 2.2551e-16
Cw220 dq[7] xmod7.b 4.5016e-16
Cw221 dq[7] xmod7.b_mid 9.642e-17
Cw222 drain g0 5.54e-18
Cw223 drain g1 5.54e-18
Cw224 drain g2 5.54e-18
Cw225 drain g3 5.54e-18
Cw226 drain g4 5.54e-18
Cw227 drain g5 5.54e-18
Cw228 drain g6 5.54e-18
Cw229 drain g7 5.54e-18
Cw230 drain vcas 2.16793e-14
Cw231 drain vss 2.57155e-14
Cw232 drain xpa0.mid 4.17567e-15
Cw233 drain xpa1.mid 4.17605e-15
Cw234 drain xpa2.mid 4.17605e-15
Cw235 drain xpa3.mid 4.17605e-15
Cw236 drain xpa4.mid 4.17605e-15
Cw237 drain xpa5.mid 4.17605e-15
Cw238 drain xpa6.mid 4.17605e-15
Cw239 drain xpa7.mid 4.17555e-15
Cw240 g0 vcas 3.06e-18
Cw241 g0 vdd 1.13086e-15
Cw242 g0 vss 1.38861e-15
Cw243 g0 xmod0.a 4.4532e-16
Cw244 g0 xmod0.a_mid 1.83e-18
Cw245 g0 xmod0.b 2.8058e-16
Cw246 g0 xmod0.b_mid 4.238e-17
Cw247 g0 xmod0.g_mid 6.568e-16
Cw248 g0 xmod1.a 3.486e-17
Cw249 g0 xmod1.a_mid 3.11e-18
Cw250 g0 xpa0.mid 1.0533e-16
Cw251 g1 vcas 3.06e-18
Cw252 g1 vdd 1.13086e-15
Cw253 g1 vss 1.38861e-15
Cw254 g1 xmod1.a 4.4532e-16
Cw255 g1 xmod1.a_mid 1.83e-18
Cw256 g1 xmod1.b 2.8058e-16
Cw257 g1 xmod1.b_mid 4.238e-17
Cw258 g1 xmod1.g_mid 6.568e-16
Cw259 g1 xmod2.a 3.486e-17
Cw260 g1 xmod2.a_mid 3.11e-18
Cw261 g1 xpa1.mid 1.0533e-16
Cw262 g2 vcas 3.06e-18
Cw263 g2 vdd 1.13086e-15
Cw264 g2 vss 1.38861e-15
Cw265 g2 xmod2.a 4.4532e-16
Cw266 g2 xmod2.a_mid 1.83e-18
Cw267 g2 xmod2.b 2.8058e-16
Cw268 g2 xmod2.b_mid 4.238e-17
Cw269 g2 xmod2.g_mid 6.568e-16
Cw270 g2 xmod3.a 3.486e-17
Cw271 g2 xmod3.a_mid 3.11e-18
Cw272 g2 xpa2.mid 1.0533e-16
Cw273 g3 vcas 3.06e-18
Cw274 g3 vdd 1.13086e-15
Cw275 g3 vss 1.38861e-15
Cw276 g3 xmod3.a 4.4532e-16
Cw277 g3 xmod3.a_mid 1.83e-18
Cw278 g3 xmod3.b 2.8058e-16
Cw279 g3 xmod3.b_mid 4.238e-17
Cw280 g3 xmod3.g_mid 6.568e-16
Cw281 g3 xmod4.a 3.486e-17
Cw282 g3 xmod4.a_mid 3.11e-18
Cw283 g3 xpa3.mid 1.0533e-16
Cw284 g4 vcas 3.06e-18
Cw285 g4 vdd 1.13086e-15
Cw286 g4 vss 1.38861e-15
Cw287 g4 xmod4.a 4.4532e-16
Cw288 g4 xmod4.a_mid 1.83e-18
Cw289 g4 xmod4.b 2.8058e-16
Cw290 g4 xmod4.b_mid 4.238e-17
Cw291 g4 xmod4.g_mid 6.568e-16
Cw292 g4 xmod5.a 3.486e-17
Cw293 g4 xmod5.a_mid 3.11e-18
Cw294 g4 xpa4.mid 1.0533e-16
Cw295 g5 vcas 3.06e-18
Cw296 g5 vdd 1.13086e-15
Cw297 g5 vss 1.38861e-15
Cw298 g5 xmod5.a 4.4532e-16
Cw299 g5 xmod5.a_mid 1.83e-18
Cw300 g5 xmod5.b 2.8058e-16
Cw301 g5 xmod5.b_mid 4.238e-17
Cw302 g5 xmod5.g_mid 6.568e-16
Cw303 g5 xmod6.a 3.486e-17
Cw304 g5 xmod6.a_mid 3.11e-18
Cw305 g5 xpa5.mid 1.0533e-16
Cw306 g6 vcas 3.06e-18
Cw307 g6 vdd 1.13086e-15
Cw308 g6 vss 1.38861e-15
Cw309 g6 xmod6.a 4.4532e-16
Cw310 g6 xmod6.a_mid 1.83e-18
Cw311 g6 xmod6.b 2.8058e-16
Cw312 g6 xmod6.b_mid 4.238e-17
Cw313 g6 xmod6.g_mid 6.568e-16
Cw314 g6 xmod7.a 3.486e-17
Cw315 g6 xmod7.a_mid 3.11e-18
Cw316 g6 xpa6.mid 1.0533e-16
Cw317 g7 vcas 3.06e-18
Cw318 g7 vdd 1.15281e-15
Cw319 g7 vss 1.40153e-15
Cw320 g7 xmod7.a 4.4532e-16
Cw321 g7 xmod7.a_mid 1.83e-18
Cw322 g7 xmod7.b 2.8058e-16
Cw323 g7 xmod7.b_mid 4.238e-17
Cw324 g7 xmod7.g_mid 6.568e-16
Cw325 g7 xpa7.mid 1.0533e-16
Cw326 vcas vss 4.78778e-14
Cw327 vcas xpa0.mid 1.55996e-15
Cw328 vcas xpa1.mid 1.56059e-15
Cw329 vcas xpa2.mid 1.56059e-15
Cw330 vcas xpa3.mid 1.56059e-15
Cw331 vcas xpa4.mid 1.56059e-15
Cw332 vcas xpa5.mid 1.56059e-15
Cw333 vcas xpa6.mid 1.56059e-15
Cw334 vcas xpa7.mid 1.55954e-15
Cw335 vdd vss 5.26615e-15
Cw336 vdd xmod0.a 9.0919e-16
Cw337 vdd xmod0.a_mid 2.52e-18
Cw338 vdd xmod0.b 8.5959e-16
Cw339 vdd xmod0.b_mid 2.52e-18
Cw340 vdd xmod1.a 8.8378e-16
Cw341 vdd xmod1.a_mid 2.52e-18
Cw342 vdd xmod1.b 8.5959e-16
Cw343 vdd xmod1.b_mid 2.52e-18
Cw344 vdd xmod2.a 8.8378e-16
Cw345 vdd xmod2.a_mid 2.52e-18
Cw346 vdd xmod2.b 8.5959e-16
Cw347 vdd xmod2.b_mid 2.52e-18
Cw348 vdd xmod3.a 8.8378e-16
Cw349 vdd xmod3.a_mid 2.52e-18
Cw350 vdd xmod3.b 8.5959e-16
Cw351 vdd xmod3.b_mid 2.52e-18
Cw352 vdd xmod4.a 8.8378e-16
Cw353 vdd xmod4.a_mid 2.52e-18
Cw354 vdd xmod4.b 8.5959e-16
Cw355 vdd xmod4.b_mid 2.52e-18
Cw356 vdd xmod5.a 8.8378e-16
Cw357 vdd xmod5.a_mid 2.52e-18
Cw358 vdd xmod5.b 8.5959e-16
Cw359 vdd xmod5.b_mid 2.52e-18
Cw360 vdd xmod6.a 8.8378e-16
Cw361 vdd xmod6.a_mid 2.52e-18
Cw362 vdd xmod6.b 8.5959e-16
Cw363 vdd xmod6.b_mid 2.52e-18
Cw364 vdd xmod7.a 8.845e-16
Cw365 vdd xmod7.a_mid 2.52e-18
Cw366 vdd xmod7.b 8.674e-16
Cw367 vdd xmod7.b_mid 2.52e-18
Cw368 vss xmod0.a 8.9241e-16
Cw369 vss xmod0.a_mid 1.21202e-15
Cw370 vss xmod0.b 1.01536e-15
Cw371 vss xmod0.b_mid 1.19954e-15
Cw372 vss xmod0.g_mid 5.5945e-16
Cw373 vss xmod1.a 8.5117e-16
Cw374 vss xmod1.a_mid 1.20772e-15
Cw375 vss xmod1.b 1.01172e-15
Cw376 vss xmod1.b_mid 1.19922e-15
Cw377 vss xmod1.g_mid 5.5945e-16
Cw378 vss xmod2.a 8.5117e-16
Cw379 vss xmod2.a_mid 1.20772e-15
Cw380 vss xmod2.b 1.01172e-15
Cw381 vss xmod2.b_mid 1.19922e-15
Cw382 vss xmod2.g_mid 5.5945e-16
Cw383 vss xmod3.a 8.5117e-16
Cw384 vss xmod3.a_mid 1.20772e-15
Cw385 vss xmod3.b 1.01172e-15
Cw386 vss xmod3.b_mid 1.19922e-15
Cw387 vss xmod3.g_mid 5.5945e-16
Cw388 vss xmod4.a 8.5117e-16
Cw389 vss xmod4.a_mid 1.20772e-15
Cw390 vss xmod4.b 1.01172e-15
Cw391 vss xmod4.b_mid 1.19922e-15
Cw392 vss xmod4.g_mid 5.5945e-16
Cw393 vss xmod5.a 8.5117e-16
Cw394 vss xmod5.a_mid 1.20772e-15
Cw395 vss xmod5.b 1.01172e-15
Cw396 vss xmod5.b_mid 1.19922e-15
Cw397 vss xmod5.g_mid 5.5945e-16
Cw398 vss xmod6.a 8.5117e-16
Cw399 vss xmod6.a_mid 1.20772e-15
Cw400 vss xmod6.b 1.01172e-15
Cw401 vss xmod6.b_mid 1.19922e-15
Cw402 vss xmod6.g_mid 5.5945e-16
Cw403 vss xmod7.a 8.6159e-16
Cw404 vss xmod7.a_mid 1.20772e-15
Cw405 vss xmod7.b 1.04669e-15
Cw406 vss xmod7.b_mid 1.19922e-15
Cw407 vss xmod7.g_mid 5.6002e-16
Cw408 vss xpa0.mid 1.20142e-15
Cw409 vss xpa1.mid 1.19487e-15
Cw410 vss xpa2.mid 1.19487e-15
Cw411 vss xpa3.mid 1.19487e-15
Cw412 vss xpa4.mid 1.19487e-15
Cw413 vss xpa5.mid 1.19487e-15
Cw414 vss xpa6.mid 1.19487e-15
Cw415 vss xpa7.mid 1.20283e-15
Cw416 xmod0.a xmod0.a_mid 4.4367e-16
Cw417 xmod0.a xmod0.b 9.8437e-16
Cw418 xmod0.a xmod0.g_mid 7.273e-17
Cw419 xmod0.a xmod1.a 7.88e-18
Cw420 xmod0.a_mid xmod0.b 4.76e-18
Cw421 xmod0.a_mid xmod0.b_mid 1.352e-17
Cw422 xmod0.b xmod0.b_mid 4.4209e-16
Cw423 xmod0.b xmod0.g_mid 8.869e-17
Cw424 xmod0.b xmod1.a 1.165e-17
Cw425 xmod0.b xmod1.b 1.66e-18
Cw426 xmod1.a xmod1.a_mid 4.4367e-16
Cw427 xmod1.a xmod1.b 9.8437e-16
Cw428 xmod1.a xmod1.g_mid 7.273e-17
Cw429 xmod1.a xmod2.a 7.88e-18
Cw430 xmod1.a_mid xmod1.b 4.76e-18
Cw431 xmod1.a_mid xmod1.b_mid 1.352e-17
Cw432 xmod1.b xmod1.b_mid 4.4209e-16
Cw433 xmod1.b xmod1.g_mid 8.869e-17
Cw434 xmod1.b xmod2.a 1.165e-17
Cw435 xmod1.b xmod2.b 1.66e-18
Cw436 xmod2.a xmod2.a_mid 4.4367e-16
Cw437 xmod2.a xmod2.b 9.8437e-16
Cw438 xmod2.a xmod2.g_mid 7.273e-17
Cw439 xmod2.a xmod3.a 7.88e-18
Cw440 xmod2.a_mid xmod2.b 4.76e-18
Cw441 xmod2.a_mid xmod2.b_mid 1.352e-17
Cw442 xmod2.b xmod2.b_mid 4.4209e-16
Cw443 xmod2.b xmod2.g_mid 8.869e-17
Cw444 xmod2.b xmod3.a 1.165e-17
Cw445 xmod2.b xmod3.b 1.66e-18
Cw446 xmod3.a xmod3.a_mid 4.4367e-16
Cw447 xmod3.a xmod3.b 9.8437e-16
Cw448 xmod3.a xmod3.g_mid 7.273e-17
Cw449 xmod3.a xmod4.a 7.88e-18
Cw450 xmod3.a_mid xmod3.b 4.76e-18
Cw451 xmod3.a_mid xmod3.b_mid 1.352e-17
Cw452 xmod3.b xmod3.b_mid 4.4209e-16
Cw453 xmod3.b xmod3.g_mid 8.869e-17
Cw454 xmod3.b xmod4.a 1.165e-17
Cw455 xmod3.b xmod4.b 1.66e-18
Cw456 xmod4.a xmod4.a_mid 4.4367e-16
Cw457 xmod4.a xmod4.b 9.8437e-16
Cw458 xmod4.a xmod4.g_mid 7.273e-17
Cw459 xmod4.a xmod5.a 7.88e-18
Cw460 xmod4.a_mid xmod4.b 4.76e-18
Cw461 xmod4.a_mid xmod4.b_mid 1.352e-17
Cw462 xmod4.b xmod4.b_mid 4.4209e-16
Cw463 xmod4.b xmod4.g_mid 8.869e-17
Cw464 xmod4.b xmod5.a 1.165e-17
Cw465 xmod4.b xmod5.b 1.66e-18
Cw466 xmod5.a xmod5.a_mid 4.4367e-16
Cw467 xmod5.a xmod5.b 9.8437e-16
Cw468 xmod5.a xmod5.g_mid 7.273e-17
Cw469 xmod5.a xmod6.a 7.88e-18
Cw470 xmod5.a_mid xmod5.b 4.76e-18
Cw471 xmod5.a_mid xmod5.b_mid 1.352e-17
Cw472 xmod5.b xmod5.b_mid 4.4209e-16
Cw473 xmod5.b xmod5.g_mid 8.869e-17
Cw474 xmod5.b xmod6.a 1.165e-17
Cw475 xmod5.b xmod6.b 1.66e-18
Cw476 xmod6.a xmod6.a_mid 4.4367e-16
Cw477 xmod6.a xmod6.b 9.8437e-16
Cw478 xmod6.a xmod6.g_mid 7.273e-17
Cw479 xmod6.a xmod7.a 7.88e-18
Cw480 xmod6.a_mid xmod6.b 4.76e-18
Cw481 xmod6.a_mid xmod6.b_mid 1.352e-17
Cw482 xmod6.b xmod6.b_mid 4.4209e-16
Cw483 xmod6.b xmod6.g_mid 8.869e-17
Cw484 xmod6.b xmod7.a 1.165e-17
Cw485 xmod6.b xmod7.b 1.66e-18
Cw486 xmod7.a xmod7.a_mid 4.4367e-16
Cw487 xmod7.a xmod7.b 9.8437e-16
Cw488 xmod7.a xmod7.g_mid 7.273e-17
Cw489 xmod7.a_mid xmod7.b 4.76e-18
Cw490 xmod7.a_mid xmod7.b_mid 1.352e-17
Cw491 xmod7.b xmod7.b_mid 4.4209e-16
Cw492 xmod7.b xmod7.g_mid 8.869e-17
Cw493 xpa0.mid xpa1.mid 5.19e-18
Cw494 xpa1.mid xpa2.mid 5.19e-18
Cw495 xpa2.mid xpa3.mid 5.19e-18
Cw496 xpa3.mid xpa4.mid 5.19e-18
Cw497 xpa4.mid xpa5.mid 5.19e-18
Cw498 xpa5.mid xpa6.mid 5.19e-18
Cw499 xpa6.mid xpa7.mid 5.19e-18
.ends slices

.subckt match drain vddpa rfout vss
.param lpri_h=0.9n lsec_h=1.55n kxf_c=0.75 qwind=10 f0=2.4e9
lpri vddpa pri {lpri_h}
rpri pri drain {2*3.14159265*f0*lpri_h/qwind}
lsec vss sec {lsec_h}
rsec sec rfout {2*3.14159265*f0*lsec_h/qwind}
kxf lpri lsec {kxf_c}
xcout rfout vss cap_cmim w=25.2u l=25.2u m=1
.ends match
.subckt carrier lo_i lo_q sclk vss params: fs_mhz=300 start=100p
.param period = {1/2.4e9}
.param edge = 25p
.param sample = {1e-6/fs_mhz}
vlo_i lo_i_source vss pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vlo_q lo_q_source vss pulse(0 {vdd} {start+period/4} {edge} {edge} {period/2-edge} {period})
vsclk sclk_source vss pulse(0 {vdd} {start+period*25/360} {edge} {edge} {sample/2-edge} {sample})
rlo_i lo_i_source lo_i 50
rlo_q lo_q_source lo_q 50
rsclk sclk_source sclk 50
.ends carrier
.subckt launch d sclk q vdd vss
xflop flop_q sclk d vdd vdd vss sg13g2_dfrbpq_1
xbuffer q flop_q vdd vss sg13g2_buf_2
.ends launch
.param period = {1/2.4e9}
.param sample = {1/300e6}
.param t_sclk = {100p + period*25/360}
.param t_data = {t_sclk - sample/2}
vvddpa vddpa 0 {vddpa}
vquad vdd_quad 0 {vdd}
vchain vdd_chain 0 {vdd}
vmod vdd_mod 0 {vdd}
vbias vdd_bias 0 {vdd}
vlaunch vdd_launch 0 {vdd}
xcarrier lo_i lo_q sclk 0 carrier fs_mhz=300
vfsel fsel_source 0 {vdd}
rfsel fsel_source fsel 50
vbits_therm bits_therm 0 pwl(0 {vdd} {t_data+4*sample} {vdd} {t_data+4*sample+30p} 0 {t_data+5*sample} 0 {t_data+5*sample+30p} {vdd})
vbits_sign bits_sign 0 pwl(0 0 {t_data+5*sample} 0 {t_data+5*sample+30p} {vdd})
rbits_therm bits_therm d_therm 50
rbits_sign bits_sign d_sign 50
xlaunch_i d_therm sclk therm_i vdd_launch 0 launch
xlaunch_q d_therm sclk therm_q vdd_launch 0 launch
xlaunch_sign_i d_sign sclk sign_i vdd_launch 0 launch
xlaunch_sign_q d_sign sclk sign_q vdd_launch 0 launch
xquadgen lo_i lo_q sclk fsel sign_i sign_q cki ckq cka_i cka_q ckl_i ckl_q vdd_quad 0 quadgen
xbias vdd_bias vcas 0 bias
cwire_cki cki 0 100f
cwire_ckq ckq 0 100f
cwire_cka_i cka_i 0 100f
cwire_cka_q cka_q 0 100f
cwire_ckl_i ckl_i 0 100f
cwire_ckl_q ckl_q 0 100f
cwire_drain drain 0 150f
xchain_i therm_i ckl_i cka_i i7 i6 i5 i4 i3 i2 i1 i0 vdd_chain 0 ali_chain m=15
xchain_q therm_q ckl_q cka_q q7 q6 q5 q4 q3 q2 q1 q0 vdd_chain 0 ali_chain m=15
xslices i7 i6 i5 i4 i3 i2 i1 i0 q7 q6 q5 q4 q3 q2 q1 q0 cki ckq vcas array vdd_mod 0 vdd_mod_win_i vss_mod_win_i vdd_mod_win_q vss_mod_win_q vdd_mod_dat_i vss_mod_dat_i vdd_mod_dat_q vss_mod_dat_q vdd_mod_out vss_mod_out vdd_mod_stack_i vss_mod_stack_i vdd_mod_stack_q vss_mod_stack_q slices m=15
vp_win_i vdd_mod vdd_mod_win_i 0
vn_win_i vss_mod_win_i 0 0
vp_win_q vdd_mod vdd_mod_win_q 0
vn_win_q vss_mod_win_q 0 0
vp_dat_i vdd_mod vdd_mod_dat_i 0
vn_dat_i vss_mod_dat_i 0 0
vp_dat_q vdd_mod vdd_mod_dat_q 0
vn_dat_q vss_mod_dat_q 0 0
vp_out vdd_mod vdd_mod_out 0
vn_out vss_mod_out 0 0
vp_stack_i vdd_mod vdd_mod_stack_i 0
vn_stack_i vss_mod_stack_i 0 0
vp_stack_q vdd_mod vdd_mod_stack_q 0
vn_stack_q vss_mod_stack_q 0 0
vprobe drain array 0
xmatch drain vddpa rfout 0 match
rload rfout 0 50
xvth_ref vth_ref vth_ref 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
ivth_ref vdd_bias vth_ref 200n
* Sparse 1.3: with the split supplies KLU stopped at the first time point
.options method=gear
.tran 1p {t_sclk + 8*sample + 2*period + 20p} 0 5p
.control
set num_threads=1
set slice0 = xpa0
save v(rfout) i(vvddpa) i(vquad) i(vchain) i(vmod) i(vbias) i(vlaunch) i(vprobe) v(drain) v(vcas) v(vth_ref)  v(vddpa) v(vdd_mod) v(xslices.{$slice0}.mid) v(xslices.g0)
save i(vp_win_i) i(vn_win_i) i(vp_win_q) i(vn_win_q) i(vp_dat_i) i(vn_dat_i) i(vp_dat_q) i(vn_dat_q) i(vp_out) i(vn_out) i(vp_stack_i) i(vn_stack_i) i(vp_stack_q) i(vn_stack_q)
run
let period = 1/2.4e9
let sample = 1/300e6
let t_sclk = 100e-12 + period*25/360
let t1_pos = t_sclk + 4*sample + 2*period
let t0_pos = t1_pos - 8*period
let t1_neg = t_sclk + 8*sample + 2*period
let t0_neg = t1_neg - 8*period
foreach sign pos neg
let t0 = t0_{$sign}
let t1 = t1_{$sign}
meas tran i_vddpa avg i(vvddpa) from=$&t0 to=$&t1
meas tran i_quad avg i(vquad) from=$&t0 to=$&t1
meas tran i_chain avg i(vchain) from=$&t0 to=$&t1
meas tran i_mod avg i(vmod) from=$&t0 to=$&t1
meas tran i_bias avg i(vbias) from=$&t0 to=$&t1
meas tran i_launch avg i(vlaunch) from=$&t0 to=$&t1
let pvddpa_{$sign}_mw = -1e3*i_vddpa*v(vddpa)[0]
let pquad_{$sign}_mw = -1e3*i_quad*v(vdd_mod)[0]
let pchain_{$sign}_mw = -1e3*i_chain*v(vdd_mod)[0]
let pmod_{$sign}_mw = -1e3*i_mod*v(vdd_mod)[0]
let pbias_{$sign}_mw = -1e3*i_bias*v(vdd_mod)[0]
let plaunch_{$sign}_mw = -1e3*i_launch*v(vdd_mod)[0]
let pvdd_{$sign}_mw = pquad_{$sign}_mw + pchain_{$sign}_mw + pmod_{$sign}_mw + pbias_{$sign}_mw
end
print pvddpa_pos_mw pquad_pos_mw pchain_pos_mw pmod_pos_mw pbias_pos_mw pvdd_pos_mw plaunch_pos_mw
print pvddpa_neg_mw pquad_neg_mw pchain_neg_mw pmod_neg_mw pbias_neg_mw pvdd_neg_mw plaunch_neg_mw
let vsup = v(vdd_mod)[0]
let t0 = t0_pos
let t1 = t1_pos
meas tran ip avg i(vp_win_i) from=$&t0 to=$&t1
meas tran in avg i(vn_win_i) from=$&t0 to=$&t1
let pv_win_i = 1e3*ip*vsup
let pg_win_i = 1e3*in*vsup
meas tran ip avg i(vp_win_q) from=$&t0 to=$&t1
meas tran in avg i(vn_win_q) from=$&t0 to=$&t1
let pv_win_q = 1e3*ip*vsup
let pg_win_q = 1e3*in*vsup
meas tran ip avg i(vp_dat_i) from=$&t0 to=$&t1
meas tran in avg i(vn_dat_i) from=$&t0 to=$&t1
let pv_dat_i = 1e3*ip*vsup
let pg_dat_i = 1e3*in*vsup
meas tran ip avg i(vp_dat_q) from=$&t0 to=$&t1
meas tran in avg i(vn_dat_q) from=$&t0 to=$&t1
let pv_dat_q = 1e3*ip*vsup
let pg_dat_q = 1e3*in*vsup
meas tran ip avg i(vp_out) from=$&t0 to=$&t1
meas tran in avg i(vn_out) from=$&t0 to=$&t1
let pv_out = 1e3*ip*vsup
let pg_out = 1e3*in*vsup
meas tran ip avg i(vp_stack_i) from=$&t0 to=$&t1
meas tran in avg i(vn_stack_i) from=$&t0 to=$&t1
let pv_stack_i = 1e3*ip*vsup
let pg_stack_i = 1e3*in*vsup
meas tran ip avg i(vp_stack_q) from=$&t0 to=$&t1
meas tran in avg i(vn_stack_q) from=$&t0 to=$&t1
let pv_stack_q = 1e3*ip*vsup
let pg_stack_q = 1e3*in*vsup
let up = (i(vp_win_i) + i(vp_dat_i) + abs(i(vp_win_i) + i(vp_dat_i)))/2
let down = (i(vn_stack_i) + abs(i(vn_stack_i)))/2
let cross = (up + down - abs(up - down))/2
meas tran ic avg cross from=$&t0 to=$&t1
let c_nand_a = 1e3*ic*vsup
let up = (i(vp_win_q) + i(vp_dat_q) + abs(i(vp_win_q) + i(vp_dat_q)))/2
let down = (i(vn_stack_q) + abs(i(vn_stack_q)))/2
let cross = (up + down - abs(up - down))/2
meas tran ic avg cross from=$&t0 to=$&t1
let c_nand_b = 1e3*ic*vsup
let up = (i(vp_out) + abs(i(vp_out)))/2
let down = (i(vn_out) + abs(i(vn_out)))/2
let cross = (up + down - abs(up - down))/2
meas tran ic avg cross from=$&t0 to=$&t1
let c_nand_g = 1e3*ic*vsup
echo "pos modulator vdd: window pmos I $&pv_win_i Q $&pv_win_q, data pmos I $&pv_dat_i Q $&pv_dat_q, output NAND pmos $&pv_out mW"
echo "pos modulator vss: input stack I $&pg_stack_i Q $&pg_stack_q, output NAND nmos $&pg_out mW"
echo "pos through both devices: NAND a $&c_nand_a, NAND b $&c_nand_b, output NAND $&c_nand_g mW"
echo "pos modulator supply: $&pmod_pos_mw mW"
let t0 = t0_neg
let t1 = t1_neg
meas tran ip avg i(vp_win_i) from=$&t0 to=$&t1
meas tran in avg i(vn_win_i) from=$&t0 to=$&t1
let pv_win_i = 1e3*ip*vsup
let pg_win_i = 1e3*in*vsup
meas tran ip avg i(vp_win_q) from=$&t0 to=$&t1
meas tran in avg i(vn_win_q) from=$&t0 to=$&t1
let pv_win_q = 1e3*ip*vsup
let pg_win_q = 1e3*in*vsup
meas tran ip avg i(vp_dat_i) from=$&t0 to=$&t1
meas tran in avg i(vn_dat_i) from=$&t0 to=$&t1
let pv_dat_i = 1e3*ip*vsup
let pg_dat_i = 1e3*in*vsup
meas tran ip avg i(vp_dat_q) from=$&t0 to=$&t1
meas tran in avg i(vn_dat_q) from=$&t0 to=$&t1
let pv_dat_q = 1e3*ip*vsup
let pg_dat_q = 1e3*in*vsup
meas tran ip avg i(vp_out) from=$&t0 to=$&t1
meas tran in avg i(vn_out) from=$&t0 to=$&t1
let pv_out = 1e3*ip*vsup
let pg_out = 1e3*in*vsup
meas tran ip avg i(vp_stack_i) from=$&t0 to=$&t1
meas tran in avg i(vn_stack_i) from=$&t0 to=$&t1
let pv_stack_i = 1e3*ip*vsup
let pg_stack_i = 1e3*in*vsup
meas tran ip avg i(vp_stack_q) from=$&t0 to=$&t1
meas tran in avg i(vn_stack_q) from=$&t0 to=$&t1
let pv_stack_q = 1e3*ip*vsup
let pg_stack_q = 1e3*in*vsup
let up = (i(vp_win_i) + i(vp_dat_i) + abs(i(vp_win_i) + i(vp_dat_i)))/2
let down = (i(vn_stack_i) + abs(i(vn_stack_i)))/2
let cross = (up + down - abs(up - down))/2
meas tran ic avg cross from=$&t0 to=$&t1
let c_nand_a = 1e3*ic*vsup
let up = (i(vp_win_q) + i(vp_dat_q) + abs(i(vp_win_q) + i(vp_dat_q)))/2
let down = (i(vn_stack_q) + abs(i(vn_stack_q)))/2
let cross = (up + down - abs(up - down))/2
meas tran ic avg cross from=$&t0 to=$&t1
let c_nand_b = 1e3*ic*vsup
let up = (i(vp_out) + abs(i(vp_out)))/2
let down = (i(vn_out) + abs(i(vn_out)))/2
let cross = (up + down - abs(up - down))/2
meas tran ic avg cross from=$&t0 to=$&t1
let c_nand_g = 1e3*ic*vsup
echo "neg modulator vdd: window pmos I $&pv_win_i Q $&pv_win_q, data pmos I $&pv_dat_i Q $&pv_dat_q, output NAND pmos $&pv_out mW"
echo "neg modulator vss: input stack I $&pg_stack_i Q $&pg_stack_q, output NAND nmos $&pg_out mW"
echo "neg through both devices: NAND a $&c_nand_a, NAND b $&c_nand_b, output NAND $&c_nand_g mW"
echo "neg modulator supply: $&pmod_neg_mw mW"
echo "load 50" > pa_full.seg
echo "pos $&t0_pos $&t1_pos $&pvddpa_pos_mw $&pvdd_pos_mw" >> pa_full.seg
echo "neg $&t0_neg $&t1_neg $&pvddpa_neg_mw $&pvdd_neg_mw" >> pa_full.seg
meas tran i_peak max i(vprobe) from=$&t0_pos to=$&t1_pos
meas tran drain_max max v(drain) from=$&t0_pos to=$&t1_pos
meas tran vcas_avg avg v(vcas) from=$&t0_pos to=$&t1_pos
meas tran vth_hv avg v(vth_ref) from=$&t0_pos to=$&t1_pos
let peak_current_ma = 1e3*i_peak
print peak_current_ma drain_max vcas_avg vth_hv
let half = v(vdd_mod)[0]/2
let t_off = 0
meas tran t_off when v(xslices.g0)=$&half fall=last from=$&t0_pos to=$&t1_pos
if t_off > 0
let vds_cascode = v(drain) - v(xslices.{$slice0}.mid)
let vov_cascode = v(vcas) - v(xslices.{$slice0}.mid) - v(vth_ref)
meas tran cascode_vds_off find vds_cascode at=$&t_off
meas tran cascode_vov_off find vov_cascode at=$&t_off
print cascode_vds_off cascode_vov_off
end
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata pa_full.txt v(rfout)
.endc
.param vdd=1.2
.param vddpa=1.0
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
