* generated from schematic/match_row.sch by make netlists (xschem); do not edit
.subckt match_row ml match hit sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5
+ slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s1_11 s1_12 s1_13
+ s1_14 s1_15 s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 s0_6 s0_7 s0_8 s0_9 s0_10 s0_11 s0_12 s0_13 s0_14 s0_15 vbp mloff en vdds vdd vss
xcmp0 ml sl0 slb0 s1_0 s0_0 vss tcam_cmp
xcmp1 ml sl1 slb1 s1_1 s0_1 vss tcam_cmp
xcmp2 ml sl2 slb2 s1_2 s0_2 vss tcam_cmp
xcmp3 ml sl3 slb3 s1_3 s0_3 vss tcam_cmp
xcmp4 ml sl4 slb4 s1_4 s0_4 vss tcam_cmp
xcmp5 ml sl5 slb5 s1_5 s0_5 vss tcam_cmp
xcmp6 ml sl6 slb6 s1_6 s0_6 vss tcam_cmp
xcmp7 ml sl7 slb7 s1_7 s0_7 vss tcam_cmp
xcmp8 ml sl8 slb8 s1_8 s0_8 vss tcam_cmp
xcmp9 ml sl9 slb9 s1_9 s0_9 vss tcam_cmp
xcmp10 ml sl10 slb10 s1_10 s0_10 vss tcam_cmp
xcmp11 ml sl11 slb11 s1_11 s0_11 vss tcam_cmp
xcmp12 ml sl12 slb12 s1_12 s0_12 vss tcam_cmp
xcmp13 ml sl13 slb13 s1_13 s0_13 vss tcam_cmp
xcmp14 ml sl14 slb14 s1_14 s0_14 vss tcam_cmp
xcmp15 ml sl15 slb15 s1_15 s0_15 vss tcam_cmp
Xswitch ml mloff feed vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xsource feed vbp vdds vdd sg13_lv_pmos w=3u l=0.5u ng=3 m=1
Xreset ml mloff vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xsensep sense ml vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
Xsensen sense ml vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
Xhitp hit sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xhitn hit sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xwrite wr en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
Xsetn holdb hit wr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xclrn hold sense wr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xkeepp holdb hold vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Xkeepn holdb hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xkeepbp hold holdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Xkeepbn hold holdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xoutp match holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xoutn match holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
