* generated from schematic/ctrl.sch by make netlists (xschem); do not edit
.subckt ctrl clk search write read mloff addr0 addr1 addr2 addr3 men menb lp lpb evalb wlen preb wen ren renb at0 at1 at2 at3 ab0
+ ab1 ab2 ab3 vdd vss
XFS search_pending clk search search_clear_b vdd vss sg13g2_dfrbpq_1
XFW write_pending clk write access_clear_b vdd vss sg13g2_dfrbpq_1
XFR read_pending clk read access_clear_b vdd vss sg13g2_dfrbpq_1
XM1 search_b search vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2 search_b search vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM3 clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM5 busy_b search_pending vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM6 busy_b lp_int vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM7 busy_stack search_pending vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM8 busy_b lp_int busy_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM9 busy busy_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM10 busy busy_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM11 men clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM12 men search_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM13 men busy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 men_stack1 busy vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM15 men_stack2 search_b men_stack1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM16 men clk men_stack2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM17 menb clk_b menb_stack1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM18 menb_stack1 search menb_stack2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM19 menb_stack2 busy_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM20 menb clk_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM21 menb search vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM22 menb busy_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM23 free eval_state vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM24 free mloff vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM25 free_stack mloff vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM26 free eval_state free_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM27 lp_n search_pending lp_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM28 lp_stack free vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM29 lp_stack lp_int vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM30 lp_n search_pending vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM31 lp_n free lp_pull vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM32 lp_pull lp_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM33 lp_int lp_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM34 lp_int lp_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM35 lp_pre lp_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM36 lp_pre lp_int vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XM37 lpb lp_int vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM38 lpb lp_int vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
XM39 lp lp_pre vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM40 lp lp_pre vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
XM41 search_clear_b lp_int vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM42 search_clear_b lp_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM43 vdd lp replica_slave vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM44 vdd lpb replica_slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM45 replica_slave lpb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM46 replica_slave_b replica_slave vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM47 replica_slave_b replica_slave vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM48 set replica_slave_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM49 set replica_slave_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM52 eval_hold set vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM53 eval_hold eval_state vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM54 eval_hold_stack set vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM55 eval_hold eval_state eval_hold_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM56 eval_state eval_hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM57 eval_state mloff vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM58 eval_state_stack mloff vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XM59 eval_state eval_hold eval_state_stack vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XM60 evalb eval_state vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XM61 evalb eval_state vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XG1 access write_pending read_pending vdd vss sg13g2_or2_1
XG4 access_delay1 access vdd vss sg13g2_dlygate4sd3_1
XG5 access_delay2 access_delay1 vdd vss sg13g2_dlygate4sd3_1
XG6 access_delay3 access_delay2 vdd vss sg13g2_dlygate4sd2_1
XG7 close_b access access_delay3 vdd vss sg13g2_nand2_1
XG11 word_enable_b access close_b vdd vss sg13g2_nand2_2
XG12 wlen word_enable_b vdd vss sg13g2_inv_8
XG8 close_read clk close_b vdd vss sg13g2_nor2_1
XG8C close_delay close_read vdd vss sg13g2_dlygate4sd3_1
XG9 done close_b close_delay vdd vss sg13g2_nor2b_1
XG10 access_clear_b done vdd vss sg13g2_inv_1
XG13 precharge_off close_delay access vdd vss sg13g2_nor2b_1
XG14 preb precharge_off vdd vss sg13g2_buf_4
XG15 write_enable write_pending close_b vdd vss sg13g2_and2_1
XG16 wen write_enable vdd vss sg13g2_buf_4
XG17 read_enable close_read read_pending vdd vss sg13g2_nor2b_1
XG18 ren read_enable vdd vss sg13g2_buf_8
XG19 renb read_enable vdd vss sg13g2_inv_8
XA0 at0 addr0 vdd vss sg13g2_buf_2
XA1 at1 addr1 vdd vss sg13g2_buf_2
XA2 at2 addr2 vdd vss sg13g2_buf_2
XA3 at3 addr3 vdd vss sg13g2_buf_2
XB0 ab0 addr0 vdd vss sg13g2_inv_2
XB1 ab1 addr1 vdd vss sg13g2_inv_2
XB2 ab2 addr2 vdd vss sg13g2_inv_2
XB3 ab3 addr3 vdd vss sg13g2_inv_2
.ends
