* cut-down dco_coarse
.subckt dco_coarse en fb out cdis_0 cdis_1 cdis_2 cdis_3 cdis_4 cdis_5 cdis_6 cdis_7 cdis_8 cdis_9 cdis_10 cdis_11 cdis_12 cdis_13 cdis_14 cdis_15 cdis_16 cdis_17 cdis_18 cdis_19 cdis_20 cdis_21 cdis_22 cdis_23 cdis_24 cdis_25 cdis_26 cdis_27 cdis_28 cdis_29 cdis_30 cdis_31 cdis_32 cdis_33 cdis_34 cdis_35 cdis_36 cdis_37 cdis_38 cdis_39 cdis_40 cdis_41 cdis_42 cdis_43 cdis_44 cdis_45 cdis_46 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 vdd vss
XNAfb tap_0 fb x_nand vss nfet w=1 l=0.15
XNAen x_nand en vss vss nfet w=1 l=0.15
XPAfb tap_0 fb vdd vdd pfet w=1 l=0.15
Xor0 tap_0 cdis_0 tap_1 vdd vss or2
Xor1 tap_1 cdis_1 tap_2 vdd vss or2
XBn0 tb_0 tap_0 vss vss nfet w=1 l=0.15
XBn1 tb_1 tap_1 vss vss nfet w=1 l=0.15
XBn2 tb_2 tap_2 vss vss nfet w=1 l=0.15
XT1n0 tb_0 s1_0 trunk1_0 vss nfet w=1 l=0.15
XT1p0 tb_0 s1b_0 trunk1_0 vdd pfet w=1 l=0.15
XT1n1 tb_1 s1_1 trunk1_0 vss nfet w=1 l=0.15
XT1p1 tb_1 s1b_1 trunk1_0 vdd pfet w=1 l=0.15
XT1n2 tb_2 s1_2 trunk1_0 vss nfet w=1 l=0.15
XT1p2 tb_2 s1b_2 trunk1_0 vdd pfet w=1 l=0.15
XT1n3 tb_3 s1_3 trunk1_0 vss nfet w=1 l=0.15
XT1p3 tb_3 s1b_3 trunk1_0 vdd pfet w=1 l=0.15
XT1n4 tb_4 s1_4 trunk1_0 vss nfet w=1 l=0.15
XT1p4 tb_4 s1b_4 trunk1_0 vdd pfet w=1 l=0.15
XT1n5 tb_5 s1_5 trunk1_0 vss nfet w=1 l=0.15
XT1p5 tb_5 s1b_5 trunk1_0 vdd pfet w=1 l=0.15
XT1n6 tb_6 s1_6 trunk1_0 vss nfet w=1 l=0.15
XT1p6 tb_6 s1b_6 trunk1_0 vdd pfet w=1 l=0.15
XT1n7 tb_7 s1_7 trunk1_0 vss nfet w=1 l=0.15
XT1p7 tb_7 s1b_7 trunk1_0 vdd pfet w=1 l=0.15
XT1n8 tb_8 s1_0 trunk1_1 vss nfet w=1 l=0.15
XT1p8 tb_8 s1b_0 trunk1_1 vdd pfet w=1 l=0.15
XGn0 g_0 trunk1_0 vss vss nfet w=1 l=0.15
XGn1 g_1 trunk1_1 vss vss nfet w=1 l=0.15
XT2n0 g_0 s2_0 out vss nfet w=1 l=0.15
XT2n1 g_1 s2_1 out vss nfet w=1 l=0.15
Xs1b0 s1_0 s1b_0 vdd vss cinv
Xs1b1 s1_1 s1b_1 vdd vss cinv
Xs1b2 s1_2 s1b_2 vdd vss cinv
Xs1b3 s1_3 s1b_3 vdd vss cinv
Xs1b4 s1_4 s1b_4 vdd vss cinv
Xs1b5 s1_5 s1b_5 vdd vss cinv
Xs1b6 s1_6 s1b_6 vdd vss cinv
Xs1b7 s1_7 s1b_7 vdd vss cinv
Xs2b0 s2_0 s2b_0 vdd vss cinv
Xs2b1 s2_1 s2b_1 vdd vss cinv
Xs2b2 s2_2 s2b_2 vdd vss cinv
Xs2b3 s2_3 s2b_3 vdd vss cinv
Xs2b4 s2_4 s2b_4 vdd vss cinv
Xs2b5 s2_5 s2b_5 vdd vss cinv
Cw_fb fb vss 6f
Cw_tap0 tap_0 vss 0.2f
Cw_tap1 tap_1 vss 0.2f
XTx out s2_0 stray vss nfet w=1 l=0.15
.ends dco_coarse
