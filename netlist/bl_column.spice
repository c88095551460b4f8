* generated from schematic/bl_column.sch by make netlists (xschem); do not edit
.subckt bl_column bl1 bl1b bl0 bl0b wdata wcare wen preb ren renb rdata rcare vdd vddc vss
XMPC1 bl1 preb vddc vddc sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMPC1B bl1b preb vddc vddc sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMPE1 bl1 preb bl1b vddc sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPC0 bl0 preb vddc vddc sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMPC0B bl0b preb vddc vddc sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMPE0 bl0 preb bl0b vddc sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPWD wdatab wdata vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNWD wdatab wdata vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPS1A set1b wdata vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPS1B set1b wcare vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNS1A set1b wdata ns1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNS1B ns1 wcare vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPS0A set0b wdatab vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPS0B set0b wcare vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNS0A set0b wdatab ns0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNS0B ns0 wcare vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPU1A p_bl1 wen vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPU1B p_bl1 wdata vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPU1C p_bl1 wcare vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNU1A p_bl1 wen nu1a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNU1B nu1a wdata nu1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNU1C nu1b wcare vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPU1D p_bl1b wen vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPU1E p_bl1b set1b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNU1D p_bl1b wen nu1d vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMNU1E nu1d set1b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMPU0A p_bl0 wen vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPU0B p_bl0 wdatab vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPU0C p_bl0 wcare vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNU0A p_bl0 wen nu0a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNU0B nu0a wdatab nu0b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNU0C nu0b wcare vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPU0D p_bl0b wen vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPU0E p_bl0b set0b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNU0D p_bl0b wen nu0d vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMNU0E nu0d set0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMPN1 n_bl1b p_bl1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNN1 n_bl1b p_bl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPN1B n_bl1 p_bl1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNN1B n_bl1 p_bl1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPN0 n_bl0b p_bl0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNN0 n_bl0b p_bl0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPN0B n_bl0 p_bl0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNN0B n_bl0 p_bl0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMWP1 bl1 p_bl1 vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMWN1 bl1 n_bl1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMWP1B bl1b p_bl1b vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMWN1B bl1b n_bl1b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMWP0 bl0 p_bl0 vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMWN0 bl0 n_bl0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMWP0B bl0b p_bl0b vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMWN0B bl0b n_bl0b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMRH1 head1 renb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRP1 read1b bl1b head1 vdd sg13_lv_pmos w=1u l=0.4u ng=1 m=1
XMRN1 read1b bl1b foot1 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMRF1 foot1 ren vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMRH0 head0 renb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRP0 read0b bl0b head0 vdd sg13_lv_pmos w=1u l=0.4u ng=1 m=1
XMRN0 read0b bl0b foot0 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMRF0 foot0 ren vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMLP1 read1 read1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMLN1 read1 read1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKP1 keep1p read1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMKP1E read1b ren keep1p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMKN1E read1b renb keep1n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKN1 keep1n read1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMLP0 read0 read0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMLN0 read0 read0b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKP0 keep0p read0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMKP0E read0b ren keep0p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMKN0E read0b renb keep0n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKN0 keep0n read0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMOP1 rdata read1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMON1 rdata read1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMOPA rcare read1 carea vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMOPB carea read0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMOPC rcare read1b careb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMOPD careb read0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMONA rcare read1b carec vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMONB carec read0b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMONC rcare read1 cared vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMOND cared read0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
