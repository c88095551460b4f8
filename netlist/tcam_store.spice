* generated from schematic/tcam_store.sch by make netlists (xschem); do not edit
.subckt tcam_store bl1 bl1b bl0 bl0b wl s1 s0 vdd vddc vss
XMU1 s1 s1b vddc vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMU1B s1b s1 vddc vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMD1 s1 s1b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMD1B s1b s1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMA1 bl1 wl s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMA1B bl1b wl s1b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMU0 s0 s0b vddc vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMU0B s0b s0 vddc vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMD0 s0 s0b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMD0B s0b s0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMA0 bl0 wl s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMA0B bl0b wl s0b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
