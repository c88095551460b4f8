* generated from schematic/wl_driver.sch by make netlists (xschem); do not edit
.subckt wl_driver a3 a2 a1 a0 wlen wl vdd vddc vss
XMP32A high32 a3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP32B high32 a2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN32A high32 a3 mid32 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN32B mid32 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP10A high10 a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP10B high10 a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN10A high10 a1 mid10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN10B mid10 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPSA selectp high32 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPSB select high10 selectp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNSA select high32 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNSB select high10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPGA gate select vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPGB gate wlen vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNGA gate wlen gatemid vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNGB gatemid select vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMPW wl gate vddc vddc sg13_lv_pmos w=10u l=0.13u ng=2 m=1
XMNW wl gate vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends
