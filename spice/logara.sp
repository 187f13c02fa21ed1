* logara_analog: the PLL's analog blocks, instances only, one supply a block
.subckt logara_analog
+ ref dco_en oe mmd_rst p_0 p_1 p_2 cdis_0 cdis_1 cdis_2 cdis_3 cdis_4 cdis_5 cdis_6 cdis_7 cdis_8
+ cdis_9 cdis_10 cdis_11 cdis_12 cdis_13 cdis_14 cdis_15 cdis_16 cdis_17 cdis_18 cdis_19 cdis_20
+ cdis_21 cdis_22 cdis_23 cdis_24 cdis_25 cdis_26 cdis_27 cdis_28 cdis_29 cdis_30 cdis_31 cdis_32
+ cdis_33 cdis_34 cdis_35 cdis_36 cdis_37 cdis_38 cdis_39 cdis_40 cdis_41 cdis_42 cdis_43 cdis_44
+ cdis_45 cdis_46 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 f1_0 f1_1
+ f1_2 f1_3 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15
+ f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31
+ f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 f3_7 f3_8 f3_9 f3_10 f3_11 f3_12 f3_13 f3_14 f3_15 dsel1_0
+ dsel1_1 dsel1_2 dsel1_3 dsel1_4 dsel1_5 dsel1_6 dsel1_7 dsel1_8 dsel2_0 dsel2_1 dsel2_2 dsel2_3
+ dsel2_4 dsel2_5 dsel2_6 dsel2_7 dcap_0 dcap_1 dcap_2 dcap_3 dcap_4 late clk_out dco_out fdiv
+ clk2 ck vdd_dco vdd_mmd vdd_dtc vdd_pd vdd_buf vss
Xdco dco_en dco_out
+ cdis_0 cdis_1 cdis_2 cdis_3 cdis_4 cdis_5 cdis_6 cdis_7 cdis_8 cdis_9 cdis_10 cdis_11 cdis_12
+ cdis_13 cdis_14 cdis_15 cdis_16 cdis_17 cdis_18 cdis_19 cdis_20 cdis_21 cdis_22 cdis_23 cdis_24
+ cdis_25 cdis_26 cdis_27 cdis_28 cdis_29 cdis_30 cdis_31 cdis_32 cdis_33 cdis_34 cdis_35 cdis_36
+ cdis_37 cdis_38 cdis_39 cdis_40 cdis_41 cdis_42 cdis_43 cdis_44 cdis_45 cdis_46 s1_0 s1_1 s1_2
+ s1_3 s1_4 s1_5 s1_6 s1_7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3
+ f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20
+ f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5
+ f3_6 f3_7 f3_8 f3_9 f3_10 f3_11 f3_12 f3_13 f3_14 f3_15 vdd_dco vss dco
Xmmd dco_out mmd_rst p_0 p_1 p_2 fdiv clk2 vdd_mmd vss mmd
Xdtc fdiv ck
+ dsel1_0 dsel1_1 dsel1_2 dsel1_3 dsel1_4 dsel1_5 dsel1_6 dsel1_7 dsel1_8 dsel2_0 dsel2_1 dsel2_2
+ dsel2_3 dsel2_4 dsel2_5 dsel2_6 dsel2_7 dcap_0 dcap_1 dcap_2 dcap_3 dcap_4 vdd_dtc vss dtc
Xbbpd ck ref late vdd_pd vss bbpd
Xbuf dco_out oe clk_out vdd_buf vss outbuf
* ---- routes between the blocks, 0.2 fF/um (floorplan sketch, doc/design.md)
* ring output: 15 um to the divider, 10 um to the buffer
Cr_dco_out dco_out vss 5f
* divider output: 20 um to the converter, 60 um and a flop's pin to the logic
Cr_fdiv fdiv vss 18f
* clk2: 60 um and a flop's pin to the logic
Cr_clk2 clk2 vss 14f
* converter output: 15 um to the detector
Cr_ck ck vss 3f
* decision: 60 um and a flop's pin to the logic
Cr_late late vss 14f
* reference: 20 um from its buffer to the detector
Cr_ref ref vss 4f
.ends logara_analog
