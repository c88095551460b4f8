* generated from schematic/sl_driver.sch by make netlists (xschem); do not edit
.subckt sl_driver key care men menb sl slb vdd vddl vss
XM1 key men key_master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 key menb key_master vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM3 key_master_b key_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 key_master_b key_master vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM5 key_master key_master_b vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XM6 key_master key_master_b vddl vddl sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XM7 care men care_master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM8 care menb care_master vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM9 care_master_b care_master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM10 care_master_b care_master vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM11 care_master care_master_b vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XM12 care_master care_master_b vddl vddl sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XM13 sl_nand key_master sl_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM14 sl_stack care_master vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM15 sl_nand key_master vddl vddl sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XM16 sl_nand care_master vddl vddl sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XM17 slb_nand key_master_b slb_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM18 slb_stack care_master vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM19 slb_nand key_master_b vddl vddl sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XM20 slb_nand care_master vddl vddl sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XM21 sl sl_nand vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM22 sl sl_nand vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XM23 slb slb_nand vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM24 slb slb_nand vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
.ends
