* generated from schematic/sl_driver.sch by make netlists (xschem); do not edit
.subckt sl_driver key care men menb lp lpb sl slb vdd vss
XM1 key men key_master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2 key menb key_master vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM3 key_master_b key_master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM4 key_master_b key_master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM5 key_master key_master_b vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XM6 key_master key_master_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XM7 care men care_master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM8 care menb care_master vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM9 care_master_b care_master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM10 care_master_b care_master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM11 care_master care_master_b vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XM12 care_master care_master_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XM13 sl_nand key_master sl_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 sl_stack care_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM15 sl_nand key_master vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM16 sl_nand care_master vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM17 sl_next sl_nand vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM18 sl_next sl_nand vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM19 sl_next lp sl_slave vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM20 sl_next lpb sl_slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM21 sl_slave_b sl_slave vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM22 sl_slave_b sl_slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM23 sl_slave sl_slave_b sl_hold_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM24 sl_hold_n lpb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM25 sl_slave sl_slave_b sl_hold_p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM26 sl_hold_p lp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM27 sl sl_slave_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM28 sl sl_slave_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XM29 slb_nand key_master_b slb_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM30 slb_stack care_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM31 slb_nand key_master_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM32 slb_nand care_master vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM33 slb_next slb_nand vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM34 slb_next slb_nand vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM35 slb_next lp slb_slave vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM36 slb_next lpb slb_slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM37 slb_slave_b slb_slave vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM38 slb_slave_b slb_slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM39 slb_slave slb_slave_b slb_hold_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM40 slb_hold_n lpb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM41 slb_slave slb_slave_b slb_hold_p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM42 slb_hold_p lp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM43 slb slb_slave_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM44 slb slb_slave_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
.ends
