* nmos_mirror: LVS view, lines merged into nets
.subckt nmos_mirror ref out1 out2 out4 out8 outf vss
Xoutf_0 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xref_0 ref ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_1 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout8_0 out8 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_2 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_3 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout4_0 out4 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_4 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout2_0 out2 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_5 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xref_1 ref ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_6 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout8_1 out8 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_7 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_8 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_9 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xref_2 ref ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout8_2 out8 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_10 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_11 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout4_1 out4 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_12 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_13 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xref_3 ref ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_14 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout8_3 out8 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_15 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout1_0 out1 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_16 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout8_4 out8 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_17 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xref_4 ref ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_18 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_19 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout4_2 out4 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_20 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_21 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout8_5 out8 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xref_5 ref ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_22 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_23 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_24 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout8_6 out8 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_25 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xref_6 ref ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_26 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout2_1 out2 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_27 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout4_3 out4 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_28 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_29 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xout8_7 out8 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_30 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xref_7 ref ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xoutf_31 outf ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_0 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_1 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_2 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_3 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_4 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_5 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_6 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_7 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_8 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
Xdummy_9 vss vss vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1
.ends nmos_mirror
