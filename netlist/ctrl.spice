* generated from schematic/ctrl.sch by make netlists (xschem); do not edit
.subckt ctrl clk search write read done addr0 addr1 addr2 addr3 men menb evalb wlen preb wen ren renb at0 at1 at2 at3 ab0 ab1 ab2
+ ab3 vddn vdd vss
XMC1 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMC2 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC3 clk_d1 clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMC4 clk_d1 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMC5 clk_d2 clk_d1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMC6 clk_d2 clk_d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMC7 clk_late clk_d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMC8 clk_late clk_d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMS1 search clkb search_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMS2 search clk search_m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMS3 search_mb search_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMS4 search_mb search_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMS5 search_m search_mb vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XMS6 search_m search_mb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMP1 set clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP2 set clk_late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP3 set search_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP4 set_stack1 search_mb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMP5 set_stack2 clk_late set_stack1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMP6 set clkb set_stack2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XML1 eval_hold set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML2 eval_hold eval_state vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XML3 hold_stack eval_state vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML4 eval_hold set hold_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML5 eval_state eval_hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML6 eval_state done vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XML7 state_stack done vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XML8 eval_state eval_hold state_stack vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMV1 evalb eval_state vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMV2 evalb eval_state vddn vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMB1 search_b search vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB2 search_b search vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMM1 men clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMM2 men search_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMM3 men eval_state vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMM4 men_stack1 eval_state vddn vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMM5 men_stack2 search_b men_stack1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMM6 men clk men_stack2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMM7 menb clkb menb_stack1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMM8 menb_stack1 search menb_stack2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMM9 menb_stack2 evalb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMM10 menb clkb vddn vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMM11 menb search vddn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMM12 menb evalb vddn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA1 access_requestb write vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA2 access_requestb read vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA3 request_stack write vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA4 access_requestb read request_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA5 access_requestb clkb access_idle vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA6 access_requestb clk access_idle vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMA7 access_idle_b access_idle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA8 access_idle_b access_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA9 access_idle access_idle_b vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XMA10 access_idle access_idle_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMA11 clk access_idle_b aclk vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMA12 clk access_idle aclk vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMA13 aclk access_idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XFW write_pending aclk write access_clear_b vdd vss sg13g2_dfrbpq_1
XFR read_pending aclk read access_clear_b vdd vss sg13g2_dfrbpq_1
XG1 access write_pending read_pending vdd vss sg13g2_or2_1
XG4 access_delay1 access vdd vss sg13g2_dlygate4sd3_1
XG5 access_delay2 access_delay1 vdd vss sg13g2_dlygate4sd3_1
XG6 access_delay3 access_delay2 vdd vss sg13g2_dlygate4sd2_1
XG7 close_b access access_delay3 vdd vss sg13g2_nand2_1
XG11 word_enable_b access close_b vdd vss sg13g2_nand2_2
XG12 wlen word_enable_b vdd vss sg13g2_inv_8
XG8 close_read clk close_b vdd vss sg13g2_nor2_1
XG8C close_delay close_read vdd vss sg13g2_dlygate4sd3_1
XG9 access_done close_b close_delay vdd vss sg13g2_nor2b_1
XG10 access_clear_b access_done vdd vss sg13g2_inv_1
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
