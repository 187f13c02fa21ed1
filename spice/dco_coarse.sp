* dco_coarse: NAND enable, 47 OR2 cells, 6 x 8:1 then 6:1 tap selector

* ---- OR2 cell: y = a OR dis
.subckt dco_coarse_or2 a dis y vdd vss wpi=4.4
* Na: 2 um, wider gains nothing
XNa nb a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Nd: holds nb low when disabled; static, minimum width
XNd nb dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pd: static header, twice Pa
XPd m dis vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Pa: 2.5x Na, matches its pull-down
XPa nb a m vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Nm: keeps m from floating; minimum
XNm m dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Ni, Pi: Pi 4.4 um balances the cell's two delays; cell 0 (input from the NAND) takes 4.0 um
XNi y nb vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XPi y nb vdd vdd sky130_fd_pr__pfet_01v8 w={wpi} l=0.15 ad={0.29*wpi} as={0.29*wpi} pd={2*(wpi+0.29)} ps={2*(wpi+0.29)}
.ends dco_coarse_or2

* ---- code inverter: static, 0.3 um long
.subckt dco_coarse_cinv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dco_coarse_cinv

.subckt dco_coarse en fb out
+ cdis_0 cdis_1 cdis_2 cdis_3 cdis_4 cdis_5 cdis_6 cdis_7 cdis_8 cdis_9 cdis_10 cdis_11 cdis_12
+ cdis_13 cdis_14 cdis_15 cdis_16 cdis_17 cdis_18 cdis_19 cdis_20 cdis_21 cdis_22 cdis_23 cdis_24
+ cdis_25 cdis_26 cdis_27 cdis_28 cdis_29 cdis_30 cdis_31 cdis_32 cdis_33 cdis_34 cdis_35 cdis_36
+ cdis_37 cdis_38 cdis_39 cdis_40 cdis_41 cdis_42 cdis_43 cdis_44 cdis_45 cdis_46
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 vdd vss

* ---- NAND enable: tap_0 = not (en and fb)
* pull-down: fb fast input, wide en; first step as others
XNAfb tap_0 fb x_nand vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNAen x_nand en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-up from fb: 8 um balances the NAND's two edges
XPAfb tap_0 fb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-up from en: holds while stopped; minimum
XPAen tap_0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- 47 OR cells; cell i: input tap_i, output tap_(i+1), disabled by cdis_i
Xor0 tap_0 cdis_0 tap_1 vdd vss dco_coarse_or2 wpi=4.0
Xor1 tap_1 cdis_1 tap_2 vdd vss dco_coarse_or2
Xor2 tap_2 cdis_2 tap_3 vdd vss dco_coarse_or2
Xor3 tap_3 cdis_3 tap_4 vdd vss dco_coarse_or2
Xor4 tap_4 cdis_4 tap_5 vdd vss dco_coarse_or2
Xor5 tap_5 cdis_5 tap_6 vdd vss dco_coarse_or2
Xor6 tap_6 cdis_6 tap_7 vdd vss dco_coarse_or2
Xor7 tap_7 cdis_7 tap_8 vdd vss dco_coarse_or2
Xor8 tap_8 cdis_8 tap_9 vdd vss dco_coarse_or2
Xor9 tap_9 cdis_9 tap_10 vdd vss dco_coarse_or2
Xor10 tap_10 cdis_10 tap_11 vdd vss dco_coarse_or2
Xor11 tap_11 cdis_11 tap_12 vdd vss dco_coarse_or2
Xor12 tap_12 cdis_12 tap_13 vdd vss dco_coarse_or2
Xor13 tap_13 cdis_13 tap_14 vdd vss dco_coarse_or2
Xor14 tap_14 cdis_14 tap_15 vdd vss dco_coarse_or2
Xor15 tap_15 cdis_15 tap_16 vdd vss dco_coarse_or2
Xor16 tap_16 cdis_16 tap_17 vdd vss dco_coarse_or2
Xor17 tap_17 cdis_17 tap_18 vdd vss dco_coarse_or2
Xor18 tap_18 cdis_18 tap_19 vdd vss dco_coarse_or2
Xor19 tap_19 cdis_19 tap_20 vdd vss dco_coarse_or2
Xor20 tap_20 cdis_20 tap_21 vdd vss dco_coarse_or2
Xor21 tap_21 cdis_21 tap_22 vdd vss dco_coarse_or2
Xor22 tap_22 cdis_22 tap_23 vdd vss dco_coarse_or2
Xor23 tap_23 cdis_23 tap_24 vdd vss dco_coarse_or2
Xor24 tap_24 cdis_24 tap_25 vdd vss dco_coarse_or2
Xor25 tap_25 cdis_25 tap_26 vdd vss dco_coarse_or2
Xor26 tap_26 cdis_26 tap_27 vdd vss dco_coarse_or2
Xor27 tap_27 cdis_27 tap_28 vdd vss dco_coarse_or2
Xor28 tap_28 cdis_28 tap_29 vdd vss dco_coarse_or2
Xor29 tap_29 cdis_29 tap_30 vdd vss dco_coarse_or2
Xor30 tap_30 cdis_30 tap_31 vdd vss dco_coarse_or2
Xor31 tap_31 cdis_31 tap_32 vdd vss dco_coarse_or2
Xor32 tap_32 cdis_32 tap_33 vdd vss dco_coarse_or2
Xor33 tap_33 cdis_33 tap_34 vdd vss dco_coarse_or2
Xor34 tap_34 cdis_34 tap_35 vdd vss dco_coarse_or2
Xor35 tap_35 cdis_35 tap_36 vdd vss dco_coarse_or2
Xor36 tap_36 cdis_36 tap_37 vdd vss dco_coarse_or2
Xor37 tap_37 cdis_37 tap_38 vdd vss dco_coarse_or2
Xor38 tap_38 cdis_38 tap_39 vdd vss dco_coarse_or2
Xor39 tap_39 cdis_39 tap_40 vdd vss dco_coarse_or2
Xor40 tap_40 cdis_40 tap_41 vdd vss dco_coarse_or2
Xor41 tap_41 cdis_41 tap_42 vdd vss dco_coarse_or2
Xor42 tap_42 cdis_42 tap_43 vdd vss dco_coarse_or2
Xor43 tap_43 cdis_43 tap_44 vdd vss dco_coarse_or2
Xor44 tap_44 cdis_44 tap_45 vdd vss dco_coarse_or2
Xor45 tap_45 cdis_45 tap_46 vdd vss dco_coarse_or2
Xor46 tap_46 cdis_46 tap_47 vdd vss dco_coarse_or2
* dummy cell: last tap loaded like the others
Xordummy tap_47 vdd nc_dummy vdd vss dco_coarse_or2

* ---- code complements (static)
Xs1b0 s1_0 s1b_0 vdd vss dco_coarse_cinv
Xs1b1 s1_1 s1b_1 vdd vss dco_coarse_cinv
Xs1b2 s1_2 s1b_2 vdd vss dco_coarse_cinv
Xs1b3 s1_3 s1b_3 vdd vss dco_coarse_cinv
Xs1b4 s1_4 s1b_4 vdd vss dco_coarse_cinv
Xs1b5 s1_5 s1b_5 vdd vss dco_coarse_cinv
Xs1b6 s1_6 s1b_6 vdd vss dco_coarse_cinv
Xs1b7 s1_7 s1b_7 vdd vss dco_coarse_cinv
Xs2b0 s2_0 s2b_0 vdd vss dco_coarse_cinv
Xs2b1 s2_1 s2b_1 vdd vss dco_coarse_cinv
Xs2b2 s2_2 s2b_2 vdd vss dco_coarse_cinv
Xs2b3 s2_3 s2b_3 vdd vss dco_coarse_cinv
Xs2b4 s2_4 s2b_4 vdd vss dco_coarse_cinv
Xs2b5 s2_5 s2b_5 vdd vss dco_coarse_cinv

* ---- tap inverters, one a tap (same load every band)
* 2.1/4.75 um: drive the 8:1 trunk through its pair
XBn0 tb_0 tap_0 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp0 tb_0 tap_0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn1 tb_1 tap_1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp1 tb_1 tap_1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn2 tb_2 tap_2 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp2 tb_2 tap_2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn3 tb_3 tap_3 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp3 tb_3 tap_3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn4 tb_4 tap_4 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp4 tb_4 tap_4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn5 tb_5 tap_5 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp5 tb_5 tap_5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn6 tb_6 tap_6 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp6 tb_6 tap_6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn7 tb_7 tap_7 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp7 tb_7 tap_7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn8 tb_8 tap_8 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp8 tb_8 tap_8 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn9 tb_9 tap_9 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp9 tb_9 tap_9 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn10 tb_10 tap_10 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp10 tb_10 tap_10 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn11 tb_11 tap_11 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp11 tb_11 tap_11 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn12 tb_12 tap_12 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp12 tb_12 tap_12 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn13 tb_13 tap_13 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp13 tb_13 tap_13 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn14 tb_14 tap_14 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp14 tb_14 tap_14 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn15 tb_15 tap_15 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp15 tb_15 tap_15 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn16 tb_16 tap_16 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp16 tb_16 tap_16 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn17 tb_17 tap_17 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp17 tb_17 tap_17 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn18 tb_18 tap_18 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp18 tb_18 tap_18 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn19 tb_19 tap_19 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp19 tb_19 tap_19 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn20 tb_20 tap_20 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp20 tb_20 tap_20 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn21 tb_21 tap_21 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp21 tb_21 tap_21 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn22 tb_22 tap_22 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp22 tb_22 tap_22 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn23 tb_23 tap_23 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp23 tb_23 tap_23 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn24 tb_24 tap_24 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp24 tb_24 tap_24 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn25 tb_25 tap_25 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp25 tb_25 tap_25 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn26 tb_26 tap_26 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp26 tb_26 tap_26 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn27 tb_27 tap_27 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp27 tb_27 tap_27 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn28 tb_28 tap_28 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp28 tb_28 tap_28 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn29 tb_29 tap_29 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp29 tb_29 tap_29 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn30 tb_30 tap_30 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp30 tb_30 tap_30 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn31 tb_31 tap_31 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp31 tb_31 tap_31 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn32 tb_32 tap_32 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp32 tb_32 tap_32 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn33 tb_33 tap_33 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp33 tb_33 tap_33 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn34 tb_34 tap_34 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp34 tb_34 tap_34 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn35 tb_35 tap_35 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp35 tb_35 tap_35 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn36 tb_36 tap_36 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp36 tb_36 tap_36 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn37 tb_37 tap_37 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp37 tb_37 tap_37 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn38 tb_38 tap_38 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp38 tb_38 tap_38 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn39 tb_39 tap_39 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp39 tb_39 tap_39 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn40 tb_40 tap_40 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp40 tb_40 tap_40 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn41 tb_41 tap_41 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp41 tb_41 tap_41 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn42 tb_42 tap_42 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp42 tb_42 tap_42 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn43 tb_43 tap_43 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp43 tb_43 tap_43 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn44 tb_44 tap_44 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp44 tb_44 tap_44 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn45 tb_45 tap_45 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp45 tb_45 tap_45 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn46 tb_46 tap_46 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp46 tb_46 tap_46 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
XBn47 tb_47 tap_47 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBp47 tb_47 tap_47 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08

* ---- 8:1 selectors: tb_k -> trunk1_g on s1_j (k = 8g + j)
* 1.05/3.25 um: resistance against the trunk's diffusion
XT1n0 tb_0 s1_0 trunk1_0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p0 tb_0 s1b_0 trunk1_0 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n1 tb_1 s1_1 trunk1_0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p1 tb_1 s1b_1 trunk1_0 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n2 tb_2 s1_2 trunk1_0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p2 tb_2 s1b_2 trunk1_0 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n3 tb_3 s1_3 trunk1_0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p3 tb_3 s1b_3 trunk1_0 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n4 tb_4 s1_4 trunk1_0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p4 tb_4 s1b_4 trunk1_0 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n5 tb_5 s1_5 trunk1_0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p5 tb_5 s1b_5 trunk1_0 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n6 tb_6 s1_6 trunk1_0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p6 tb_6 s1b_6 trunk1_0 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n7 tb_7 s1_7 trunk1_0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p7 tb_7 s1b_7 trunk1_0 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n8 tb_8 s1_0 trunk1_1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p8 tb_8 s1b_0 trunk1_1 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n9 tb_9 s1_1 trunk1_1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p9 tb_9 s1b_1 trunk1_1 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n10 tb_10 s1_2 trunk1_1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p10 tb_10 s1b_2 trunk1_1 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n11 tb_11 s1_3 trunk1_1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p11 tb_11 s1b_3 trunk1_1 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n12 tb_12 s1_4 trunk1_1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p12 tb_12 s1b_4 trunk1_1 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n13 tb_13 s1_5 trunk1_1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p13 tb_13 s1b_5 trunk1_1 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n14 tb_14 s1_6 trunk1_1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p14 tb_14 s1b_6 trunk1_1 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n15 tb_15 s1_7 trunk1_1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p15 tb_15 s1b_7 trunk1_1 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n16 tb_16 s1_0 trunk1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p16 tb_16 s1b_0 trunk1_2 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n17 tb_17 s1_1 trunk1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p17 tb_17 s1b_1 trunk1_2 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n18 tb_18 s1_2 trunk1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p18 tb_18 s1b_2 trunk1_2 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n19 tb_19 s1_3 trunk1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p19 tb_19 s1b_3 trunk1_2 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n20 tb_20 s1_4 trunk1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p20 tb_20 s1b_4 trunk1_2 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n21 tb_21 s1_5 trunk1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p21 tb_21 s1b_5 trunk1_2 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n22 tb_22 s1_6 trunk1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p22 tb_22 s1b_6 trunk1_2 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n23 tb_23 s1_7 trunk1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p23 tb_23 s1b_7 trunk1_2 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n24 tb_24 s1_0 trunk1_3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p24 tb_24 s1b_0 trunk1_3 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n25 tb_25 s1_1 trunk1_3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p25 tb_25 s1b_1 trunk1_3 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n26 tb_26 s1_2 trunk1_3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p26 tb_26 s1b_2 trunk1_3 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n27 tb_27 s1_3 trunk1_3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p27 tb_27 s1b_3 trunk1_3 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n28 tb_28 s1_4 trunk1_3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p28 tb_28 s1b_4 trunk1_3 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n29 tb_29 s1_5 trunk1_3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p29 tb_29 s1b_5 trunk1_3 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n30 tb_30 s1_6 trunk1_3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p30 tb_30 s1b_6 trunk1_3 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n31 tb_31 s1_7 trunk1_3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p31 tb_31 s1b_7 trunk1_3 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n32 tb_32 s1_0 trunk1_4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p32 tb_32 s1b_0 trunk1_4 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n33 tb_33 s1_1 trunk1_4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p33 tb_33 s1b_1 trunk1_4 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n34 tb_34 s1_2 trunk1_4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p34 tb_34 s1b_2 trunk1_4 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n35 tb_35 s1_3 trunk1_4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p35 tb_35 s1b_3 trunk1_4 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n36 tb_36 s1_4 trunk1_4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p36 tb_36 s1b_4 trunk1_4 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n37 tb_37 s1_5 trunk1_4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p37 tb_37 s1b_5 trunk1_4 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n38 tb_38 s1_6 trunk1_4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p38 tb_38 s1b_6 trunk1_4 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n39 tb_39 s1_7 trunk1_4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p39 tb_39 s1b_7 trunk1_4 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n40 tb_40 s1_0 trunk1_5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p40 tb_40 s1b_0 trunk1_5 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n41 tb_41 s1_1 trunk1_5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p41 tb_41 s1b_1 trunk1_5 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n42 tb_42 s1_2 trunk1_5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p42 tb_42 s1b_2 trunk1_5 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n43 tb_43 s1_3 trunk1_5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p43 tb_43 s1b_3 trunk1_5 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n44 tb_44 s1_4 trunk1_5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p44 tb_44 s1b_4 trunk1_5 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n45 tb_45 s1_5 trunk1_5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p45 tb_45 s1b_5 trunk1_5 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n46 tb_46 s1_6 trunk1_5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p46 tb_46 s1b_6 trunk1_5 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XT1n47 tb_47 s1_7 trunk1_5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XT1p47 tb_47 s1b_7 trunk1_5 vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08

* ---- group inverters: restore the 8:1 trunks' edges
* 3.5/7.7 um: drive the 6:1 trunk; P/N balances the selector
XGn0 g_0 trunk1_0 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XGp0 g_0 trunk1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XGn1 g_1 trunk1_1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XGp1 g_1 trunk1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XGn2 g_2 trunk1_2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XGp2 g_2 trunk1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XGn3 g_3 trunk1_3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XGp3 g_3 trunk1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XGn4 g_4 trunk1_4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XGp4 g_4 trunk1_4 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XGn5 g_5 trunk1_5 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XGp5 g_5 trunk1_5 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98

* ---- 6:1 selector: g_g -> out on s2_g
* 0.7/2.1 um: six junctions on the trunk
XT2n0 g_0 s2_0 out vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XT2p0 g_0 s2b_0 out vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XT2n1 g_1 s2_1 out vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XT2p1 g_1 s2b_1 out vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XT2n2 g_2 s2_2 out vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XT2p2 g_2 s2b_2 out vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XT2n3 g_3 s2_3 out vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XT2p3 g_3 s2b_3 out vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XT2n4 g_4 s2_4 out vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XT2p4 g_4 s2b_4 out vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XT2n5 g_5 s2_5 out vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XT2p5 g_5 s2b_5 out vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ---- estimated ring wires, 0.2 fF/um of wire
* floorplan: cells in six rows of eight (4.4 um pitch, rows 6.7 um apart, turning at the
* row ends), each cell with its tap inverter and 8:1 pair, the selector column beside the rows
* fb: fine stage output end to the NAND at the chain's corner, about 30 um
Cw_fb fb vss 6f
* out (6:1 trunk): down the selector column (34 um) into the fine stage, about 40 um
Cw_out out vss 8f
* taps: cell to next cell and its tap inverter, about 3 um; a row turn about 7 um
* tap inverter outputs: to the 8:1 pair beside them, about 3 um
Cw_tap0 tap_0 vss 0.6f
Cw_tb0 tb_0 vss 0.6f
Cw_tap1 tap_1 vss 0.6f
Cw_tb1 tb_1 vss 0.6f
Cw_tap2 tap_2 vss 0.6f
Cw_tb2 tb_2 vss 0.6f
Cw_tap3 tap_3 vss 0.6f
Cw_tb3 tb_3 vss 0.6f
Cw_tap4 tap_4 vss 0.6f
Cw_tb4 tb_4 vss 0.6f
Cw_tap5 tap_5 vss 0.6f
Cw_tb5 tb_5 vss 0.6f
Cw_tap6 tap_6 vss 0.6f
Cw_tb6 tb_6 vss 0.6f
Cw_tap7 tap_7 vss 0.6f
Cw_tb7 tb_7 vss 0.6f
Cw_tap8 tap_8 vss 1.4f
Cw_tb8 tb_8 vss 0.6f
Cw_tap9 tap_9 vss 0.6f
Cw_tb9 tb_9 vss 0.6f
Cw_tap10 tap_10 vss 0.6f
Cw_tb10 tb_10 vss 0.6f
Cw_tap11 tap_11 vss 0.6f
Cw_tb11 tb_11 vss 0.6f
Cw_tap12 tap_12 vss 0.6f
Cw_tb12 tb_12 vss 0.6f
Cw_tap13 tap_13 vss 0.6f
Cw_tb13 tb_13 vss 0.6f
Cw_tap14 tap_14 vss 0.6f
Cw_tb14 tb_14 vss 0.6f
Cw_tap15 tap_15 vss 0.6f
Cw_tb15 tb_15 vss 0.6f
Cw_tap16 tap_16 vss 1.4f
Cw_tb16 tb_16 vss 0.6f
Cw_tap17 tap_17 vss 0.6f
Cw_tb17 tb_17 vss 0.6f
Cw_tap18 tap_18 vss 0.6f
Cw_tb18 tb_18 vss 0.6f
Cw_tap19 tap_19 vss 0.6f
Cw_tb19 tb_19 vss 0.6f
Cw_tap20 tap_20 vss 0.6f
Cw_tb20 tb_20 vss 0.6f
Cw_tap21 tap_21 vss 0.6f
Cw_tb21 tb_21 vss 0.6f
Cw_tap22 tap_22 vss 0.6f
Cw_tb22 tb_22 vss 0.6f
Cw_tap23 tap_23 vss 0.6f
Cw_tb23 tb_23 vss 0.6f
Cw_tap24 tap_24 vss 1.4f
Cw_tb24 tb_24 vss 0.6f
Cw_tap25 tap_25 vss 0.6f
Cw_tb25 tb_25 vss 0.6f
Cw_tap26 tap_26 vss 0.6f
Cw_tb26 tb_26 vss 0.6f
Cw_tap27 tap_27 vss 0.6f
Cw_tb27 tb_27 vss 0.6f
Cw_tap28 tap_28 vss 0.6f
Cw_tb28 tb_28 vss 0.6f
Cw_tap29 tap_29 vss 0.6f
Cw_tb29 tb_29 vss 0.6f
Cw_tap30 tap_30 vss 0.6f
Cw_tb30 tb_30 vss 0.6f
Cw_tap31 tap_31 vss 0.6f
Cw_tb31 tb_31 vss 0.6f
Cw_tap32 tap_32 vss 1.4f
Cw_tb32 tb_32 vss 0.6f
Cw_tap33 tap_33 vss 0.6f
Cw_tb33 tb_33 vss 0.6f
Cw_tap34 tap_34 vss 0.6f
Cw_tb34 tb_34 vss 0.6f
Cw_tap35 tap_35 vss 0.6f
Cw_tb35 tb_35 vss 0.6f
Cw_tap36 tap_36 vss 0.6f
Cw_tb36 tb_36 vss 0.6f
Cw_tap37 tap_37 vss 0.6f
Cw_tb37 tb_37 vss 0.6f
Cw_tap38 tap_38 vss 0.6f
Cw_tb38 tb_38 vss 0.6f
Cw_tap39 tap_39 vss 0.6f
Cw_tb39 tb_39 vss 0.6f
Cw_tap40 tap_40 vss 1.4f
Cw_tb40 tb_40 vss 0.6f
Cw_tap41 tap_41 vss 0.6f
Cw_tb41 tb_41 vss 0.6f
Cw_tap42 tap_42 vss 0.6f
Cw_tb42 tb_42 vss 0.6f
Cw_tap43 tap_43 vss 0.6f
Cw_tb43 tb_43 vss 0.6f
Cw_tap44 tap_44 vss 0.6f
Cw_tb44 tb_44 vss 0.6f
Cw_tap45 tap_45 vss 0.6f
Cw_tb45 tb_45 vss 0.6f
Cw_tap46 tap_46 vss 0.6f
Cw_tb46 tb_46 vss 0.6f
Cw_tap47 tap_47 vss 0.6f
Cw_tb47 tb_47 vss 0.6f
* 8:1 trunks: along the row to the column (35 um) and to the group inverter, about 38 um
Cw_tr1_0 trunk1_0 vss 7.6f
Cw_tr1_1 trunk1_1 vss 7.6f
Cw_tr1_2 trunk1_2 vss 7.6f
Cw_tr1_3 trunk1_3 vss 7.6f
Cw_tr1_4 trunk1_4 vss 7.6f
Cw_tr1_5 trunk1_5 vss 7.6f
* group inverter outputs: to their 6:1 pair in the column, about 3 um
Cw_g0 g_0 vss 0.6f
Cw_g1 g_1 vss 0.6f
Cw_g2 g_2 vss 0.6f
Cw_g3 g_3 vss 0.6f
Cw_g4 g_4 vss 0.6f
Cw_g5 g_5 vss 0.6f
* ---- static code buses, 0.1 fF/um (their delay does not reach the ring)
* cdis 50 um, s1 90/40 um, s2 50/10 um
Cw_cdis0 cdis_0 vss 5f
Cw_cdis1 cdis_1 vss 5f
Cw_cdis2 cdis_2 vss 5f
Cw_cdis3 cdis_3 vss 5f
Cw_cdis4 cdis_4 vss 5f
Cw_cdis5 cdis_5 vss 5f
Cw_cdis6 cdis_6 vss 5f
Cw_cdis7 cdis_7 vss 5f
Cw_cdis8 cdis_8 vss 5f
Cw_cdis9 cdis_9 vss 5f
Cw_cdis10 cdis_10 vss 5f
Cw_cdis11 cdis_11 vss 5f
Cw_cdis12 cdis_12 vss 5f
Cw_cdis13 cdis_13 vss 5f
Cw_cdis14 cdis_14 vss 5f
Cw_cdis15 cdis_15 vss 5f
Cw_cdis16 cdis_16 vss 5f
Cw_cdis17 cdis_17 vss 5f
Cw_cdis18 cdis_18 vss 5f
Cw_cdis19 cdis_19 vss 5f
Cw_cdis20 cdis_20 vss 5f
Cw_cdis21 cdis_21 vss 5f
Cw_cdis22 cdis_22 vss 5f
Cw_cdis23 cdis_23 vss 5f
Cw_cdis24 cdis_24 vss 5f
Cw_cdis25 cdis_25 vss 5f
Cw_cdis26 cdis_26 vss 5f
Cw_cdis27 cdis_27 vss 5f
Cw_cdis28 cdis_28 vss 5f
Cw_cdis29 cdis_29 vss 5f
Cw_cdis30 cdis_30 vss 5f
Cw_cdis31 cdis_31 vss 5f
Cw_cdis32 cdis_32 vss 5f
Cw_cdis33 cdis_33 vss 5f
Cw_cdis34 cdis_34 vss 5f
Cw_cdis35 cdis_35 vss 5f
Cw_cdis36 cdis_36 vss 5f
Cw_cdis37 cdis_37 vss 5f
Cw_cdis38 cdis_38 vss 5f
Cw_cdis39 cdis_39 vss 5f
Cw_cdis40 cdis_40 vss 5f
Cw_cdis41 cdis_41 vss 5f
Cw_cdis42 cdis_42 vss 5f
Cw_cdis43 cdis_43 vss 5f
Cw_cdis44 cdis_44 vss 5f
Cw_cdis45 cdis_45 vss 5f
Cw_cdis46 cdis_46 vss 5f
Cw_s1_0 s1_0 vss 9f
Cw_s1b_0 s1b_0 vss 4f
Cw_s1_1 s1_1 vss 9f
Cw_s1b_1 s1b_1 vss 4f
Cw_s1_2 s1_2 vss 9f
Cw_s1b_2 s1b_2 vss 4f
Cw_s1_3 s1_3 vss 9f
Cw_s1b_3 s1b_3 vss 4f
Cw_s1_4 s1_4 vss 9f
Cw_s1b_4 s1b_4 vss 4f
Cw_s1_5 s1_5 vss 9f
Cw_s1b_5 s1b_5 vss 4f
Cw_s1_6 s1_6 vss 9f
Cw_s1b_6 s1b_6 vss 4f
Cw_s1_7 s1_7 vss 9f
Cw_s1b_7 s1b_7 vss 4f
Cw_s2_0 s2_0 vss 5f
Cw_s2b_0 s2b_0 vss 1f
Cw_s2_1 s2_1 vss 5f
Cw_s2b_1 s2b_1 vss 1f
Cw_s2_2 s2_2 vss 5f
Cw_s2b_2 s2b_2 vss 1f
Cw_s2_3 s2_3 vss 5f
Cw_s2b_3 s2b_3 vss 1f
Cw_s2_4 s2_4 vss 5f
Cw_s2b_4 s2b_4 vss 1f
Cw_s2_5 s2_5 vss 5f
Cw_s2b_5 s2b_5 vss 1f
.ends dco_coarse
